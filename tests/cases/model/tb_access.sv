`timescale 1ns / 1ps

module tb_access;

    logic        clk = 1'b0;
    logic        ce = 1'b0;
    logic        we = 1'b0;
    logic [3:0]  addr = '0;
    logic [15:0] din = '0;
    logic [15:0] dout;

    sram16x16 dut (.*);

    // edges at 2, 12, 22 ns and on
    initial begin
        #2;
        forever begin
            clk = 1'b1;
            #5 clk = 1'b0;
            #5;
        end
    end

    always @(posedge clk)
        $display("edge %.4f", $realtime);

    always @(dout)
        if ($realtime > 0)
            $display("dout %.4f %h", $realtime, dout);

    // inputs move at the falling edge, half a period before the next rising edge
    task automatic cycle(input logic enable, input logic write, input logic [3:0] address,
                         input logic [15:0] data);
        @(negedge clk);
        ce = enable;
        we = write;
        addr = address;
        din = data;
    endtask

    initial begin
        cycle(1'b1, 1'b1, 4'd3, 16'h1234);
        cycle(1'b1, 1'b0, 4'd3, 16'h0000);
        cycle(1'b1, 1'b1, 4'd3, 16'habcd);
        cycle(1'b0, 1'b0, 4'd3, 16'hffff);
        cycle(1'b1, 1'b0, 4'd3, 16'h0000);
        cycle(1'b1, 1'b0, 4'd7, 16'h0000);
        cycle(1'b0, 1'b0, 4'd0, 16'h0000);
        #20 $finish;
    end

endmodule
