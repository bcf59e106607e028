// written by benches/model/run.py from block simulations at tt (make model-timing), do not edit
localparam real CLOCK_TO_Q_NS = 0.209;
localparam real START_NS = 0.785;
localparam real WORDLINE_NS = 0.105;
localparam real REPLICA_NS = 0.364;
localparam real OUTPUT_NS = 0.178;
localparam real SETUP_NS = 0.078;
localparam real HOLD_NS = 0.034;
localparam real WRITE_NS = 1.828;
localparam real CYCLE_NS = 4.239;
