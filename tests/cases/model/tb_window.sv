`timescale 1ns / 1ps

module tb_window;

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

    task automatic cycle(input logic enable, input logic write, input logic [3:0] address,
                         input logic [15:0] data);
        @(negedge clk);
        ce = enable;
        we = write;
        addr = address;
        din = data;
    endtask

    // a read at the edge after the call, its data shown once the access is over
    task automatic show_read(input logic [3:0] address);
        cycle(1'b1, 1'b0, address, 16'h0000);
        @(posedge clk);
        #9;
        $display("read %0d %h", address, dout);
    endtask

    string  test;
    int     offset_ps = 0;
    realtime moved_at;

    // the read moves addr from word 2 to word 9 and the write moves din from 1111 to 2222,
    // offset_ps from the edge at 32 ns
    initial begin
        if (!$value$plusargs("test=%s", test))
            $fatal(1, "no +test");
        void'($value$plusargs("offset_ps=%d", offset_ps));

        cycle(1'b1, 1'b1, 4'd2, 16'h1111);
        cycle(1'b1, 1'b1, 4'd9, 16'h2222);

        if (test == "read") begin
            cycle(1'b1, 1'b0, 4'd2, 16'h0000);
            fork
                begin
                    #(5.0 + offset_ps / 1000.0) addr = 4'd9;
                    moved_at = $realtime;
                end
            join_none
            @(posedge clk);
            #9;
            $display("read %h", dout);
        end else if (test == "write") begin
            cycle(1'b1, 1'b1, 4'd5, 16'h1111);
            fork
                begin
                    #(5.0 + offset_ps / 1000.0) din = 16'h2222;
                    moved_at = $realtime;
                end
            join_none
            show_read(4'd5);
        end else begin
            cycle(1'b1, 1'b1, test == "unknown_all" ? 4'bxxxx : 4'b1x01, 16'hffff);
            show_read(4'd2);
            show_read(4'd9);
        end
        if (test == "read" || test == "write")
            $display("moved %.4f", moved_at);
        $finish;
    end

endmodule
