`timescale 1ns / 1ps

module sram16x16 (
    input  logic        clk,
    input  logic        ce,
    input  logic        we,
    input  logic [3:0]  addr,
    input  logic [15:0] din,
    output logic [15:0] dout
);

    // per-corner delays, found through +incdir+model/timing/CORNER
    `include "sram16x16_timing.svh"

    // the control's clock pulse waits for the registers, so the read starts from their outputs
    localparam real ACCESS_NS = CLOCK_TO_Q_NS + START_NS + WORDLINE_NS + REPLICA_NS + OUTPUT_NS;

    logic [15:0] mem [0:15];
    int unsigned writes [0:15];
    logic [15:0] read_data;
    logic        writing;
    logic        reading;
    logic [3:0]  word_addr;
    realtime     input_changed_at = -1.0e9;
    realtime     clock_rose_at = -1.0e9;

    initial begin
        for (int word = 0; word < 16; word++) begin
            mem[word] = 'x;
            writes[word] = 0;
        end
        dout = 'x;
        writing = 1'b0;
        reading = 1'b0;
    end

    // an input that moves inside the setup or hold window spoils the access
    task automatic spoil_access(input logic write_possible, input logic read_possible,
                                input logic [3:0] address);
        if (write_possible) begin
            if (^address === 1'bx)
                for (int word = 0; word < 16; word++) begin
                    mem[word] = 'x;
                    writes[word]++;
                end
            else begin
                mem[address] = 'x;
                writes[address]++;
            end
        end
        if (read_possible)
            read_data = 'x;
    endtask

    // the word is in its cells a write time after the edge, unless a later access spoils it first
    task automatic store(input logic [3:0] address, input logic [15:0] data);
        int unsigned serial;
        writes[address]++;
        serial = writes[address];
        mem[address] = 'x;
        fork
            #(WRITE_NS) if (writes[address] == serial) mem[address] = data;
        join_none
    endtask

    always @(ce, we, addr, din) begin
        input_changed_at = $realtime;
        if ($realtime - clock_rose_at < HOLD_NS)
            spoil_access(writing, reading, word_addr);
    end

    // capture on the rising edge
    always @(posedge clk) begin
        // an access before the last one's sequence has ended spoils both
        if ((writing || reading) && ce !== 1'b0 && $realtime - clock_rose_at < CYCLE_NS) begin
            $display("sram16x16: cycle of %0.3f ns at %0t is shorter than %0.3f ns", $realtime - clock_rose_at,
                     $realtime, CYCLE_NS);
            spoil_access(writing, reading, word_addr);
        end
        clock_rose_at = $realtime;
        writing = 1'b0;
        reading = 1'b0;
        word_addr = addr;

        if (ce !== 1'b0) begin
            if ($realtime - input_changed_at < SETUP_NS || (^{ce, we, addr} === 1'bx))
                spoil_access(we !== 1'b0, we !== 1'b1, addr);
            else if (we)
                store(addr, din);
            else
                read_data = mem[addr];

            writing = we !== 1'b0;
            reading = we !== 1'b1;
            if (reading)
                fork
                    #(ACCESS_NS) dout = read_data;
                join_none
        end
    end

endmodule
