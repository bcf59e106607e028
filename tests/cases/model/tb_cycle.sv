`timescale 1ns / 1ps

module tb_cycle;

    logic        clk = 1'b0;
    logic        ce = 1'b0;
    logic        we = 1'b0;
    logic [3:0]  addr = '0;
    logic [15:0] din = '0;
    logic [15:0] dout;
    real         period = 10.0;

    sram16x16 dut (.*);

    // a write of word 3 at 2 ns, then a read of it one period later
    initial begin
        void'($value$plusargs("period=%f", period));
        ce = 1'b1;
        we = 1'b1;
        addr = 4'd3;
        din = 16'h1234;
        #2 clk = 1'b1;
        #(period / 2) begin
            clk = 1'b0;
            we = 1'b0;
            din = 16'h0000;
        end
        #(period / 2) clk = 1'b1;
        #(period / 2) clk = 1'b0;
        ce = 1'b0;
        #20 $display("end %h", dout);
        $finish;
    end

    // the stored word just before and just after the write time
    initial begin
        #(2 + 1.375 - 0.01) $display("before %h", dut.mem[3]);
        #0.02 $display("after %h", dut.mem[3]);
    end

    always @(dout)
        if ($realtime > 0)
            $display("dout %h", dout);

endmodule
