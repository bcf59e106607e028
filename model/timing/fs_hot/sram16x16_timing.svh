// written by benches/model/run.py from block simulations at fs_hot (make model-timing), do not edit
localparam real CLOCK_TO_Q_NS = 0.183;
localparam real START_NS = 0.679;
localparam real WORDLINE_NS = 0.098;
localparam real REPLICA_NS = 0.341;
localparam real OUTPUT_NS = 0.160;
localparam real SETUP_NS = 0.125;
localparam real HOLD_NS = 0.000;
localparam real WRITE_NS = 0.000;
localparam real CYCLE_NS = 0.000;
