`timescale 1ns / 1ps

module tb_model_read;

    logic        clk = 1'b0;
    logic        ce = 1'b0;
    logic        we = 1'b0;
    logic [3:0]  addr = '0;
    logic [15:0] din = '0;
    logic [15:0] dout;

    sram16x16 dut (.*);

    // edges at 2, 12, 22, 32 and 42 ns, as in the transistor deck
    initial begin
        #2;
        forever begin
            clk = 1'b1;
            #5 clk = 1'b0;
            #5;
        end
    end

    realtime edge_at;
    realtime access = 0.0;
    int      reads = 0;

    task automatic cycle(input logic enable, input logic write, input logic [3:0] address,
                         input logic [15:0] data);
        #5;
        ce = enable;
        we = write;
        addr = address;
        din = data;
        @(posedge clk);
        edge_at = $realtime;
    endtask

    task automatic expect_read(input logic [15:0] data);
        wait (dout === data);
        if ($realtime - edge_at > access)
            access = $realtime - edge_at;
        reads++;
    endtask

    initial begin
        @(posedge clk);
        cycle(1'b1, 1'b1, 4'd10, 16'h5a5a);
        cycle(1'b1, 1'b0, 4'd10, 16'h0000);
        fork
            expect_read(16'h5a5a);
            #9.5;
        join_any
        cycle(1'b1, 1'b1, 4'd5, 16'ha5a5);
        cycle(1'b1, 1'b0, 4'd5, 16'h0000);
        fork
            expect_read(16'ha5a5);
            #9.5;
        join_any
        #10;
        if (reads == 2)
            $display("access_ns = %.4f", access);
        else
            $display("model read %0d of 2 words", reads);
        $finish;
    end

endmodule
