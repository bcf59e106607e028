// written by benches/model/run.py from block simulations at sf_cold (make model-timing), do not edit
localparam real CLOCK_TO_Q_NS = 0.256;
localparam real START_NS = 1.131;
localparam real WORDLINE_NS = 0.163;
localparam real REPLICA_NS = 0.497;
localparam real OUTPUT_NS = 0.218;
localparam real SETUP_NS = 0.125;
localparam real HOLD_NS = -0.062;
localparam real WRITE_NS = 0.000;
localparam real CYCLE_NS = 0.000;
