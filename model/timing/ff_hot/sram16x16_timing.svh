// written by benches/model/run.py from block simulations at ff_hot (make model-timing), do not edit
localparam real CLOCK_TO_Q_NS = 0.166;
localparam real START_NS = 0.567;
localparam real WORDLINE_NS = 0.077;
localparam real REPLICA_NS = 0.277;
localparam real OUTPUT_NS = 0.122;
localparam real SETUP_NS = 0.062;
localparam real HOLD_NS = 0.033;
localparam real WRITE_NS = 1.393;
localparam real CYCLE_NS = 3.256;
