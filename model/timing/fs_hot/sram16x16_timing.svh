// written by benches/model/run.py from block simulations at fs_hot (make model-timing), do not edit
localparam real CLOCK_TO_Q_NS = 0.187;
localparam real START_NS = 0.663;
localparam real WORDLINE_NS = 0.090;
localparam real REPLICA_NS = 0.318;
localparam real OUTPUT_NS = 0.159;
localparam real SETUP_NS = 0.069;
localparam real HOLD_NS = 0.041;
localparam real WRITE_NS = 1.585;
localparam real CYCLE_NS = 3.819;
