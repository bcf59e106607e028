// written by benches/model/run.py from block simulations at ss_cold (make model-timing), do not edit
localparam real CLOCK_TO_Q_NS = 0.300;
localparam real START_NS = 1.241;
localparam real WORDLINE_NS = 0.147;
localparam real REPLICA_NS = 0.531;
localparam real OUTPUT_NS = 0.265;
localparam real SETUP_NS = 0.107;
localparam real HOLD_NS = 0.031;
localparam real WRITE_NS = 2.766;
localparam real CYCLE_NS = 6.335;
