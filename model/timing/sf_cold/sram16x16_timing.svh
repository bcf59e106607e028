// written by benches/model/run.py from block simulations at sf_cold (make model-timing), do not edit
localparam real CLOCK_TO_Q_NS = 0.261;
localparam real START_NS = 1.110;
localparam real WORDLINE_NS = 0.123;
localparam real REPLICA_NS = 0.452;
localparam real OUTPUT_NS = 0.212;
localparam real SETUP_NS = 0.098;
localparam real HOLD_NS = 0.015;
localparam real WRITE_NS = 2.520;
localparam real CYCLE_NS = 5.638;
