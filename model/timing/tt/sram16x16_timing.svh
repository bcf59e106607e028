// placeholder delays until the model bench writes this file
localparam real CLOCK_TO_Q_NS = 0.3;
localparam real START_NS = 0.5;
localparam real WORDLINE_NS = 0.5;
localparam real REPLICA_NS = 0.6;
localparam real OUTPUT_NS = 0.3;
localparam real SETUP_NS = 0.2;
localparam real HOLD_NS = 0.1;
