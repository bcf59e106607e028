// test delays, each term different so that a dropped or doubled term changes the sum
localparam real CLOCK_TO_Q_NS = 0.125;
localparam real START_NS = 1.000;
localparam real WORDLINE_NS = 0.250;
localparam real REPLICA_NS = 1.125;
localparam real OUTPUT_NS = 0.500;
localparam real SETUP_NS = 0.200;
localparam real HOLD_NS = 0.100;
localparam real WRITE_NS = 1.375;
localparam real CYCLE_NS = 4.250;
