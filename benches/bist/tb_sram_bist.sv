`timescale 1ns / 1ps

module tb_sram_bist;

    localparam real PERIOD_NS = 10.0;
    localparam real CLOCK_TO_Q_NS = 1.0;
    localparam int TIMEOUT_CYCLES = 1000;

    typedef enum int {
        NO_FAULT,
        STUCK_AT_0,
        STUCK_AT_1,
        TRANSITION,
        COUPLING_WORDS,
        COUPLING_BITS
    } fault_kind;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        start = 1'b0;
    logic        mem_ce, mem_we;
    logic [3:0]  mem_addr;
    logic [15:0] mem_din;
    logic [15:0] mem_dout;
    logic        done, pass;
    logic [3:0]  fail_addr;
    logic [15:0] fail_data;

    logic        macro_ce, macro_we;
    logic [3:0]  macro_addr;
    logic [15:0] macro_din;
    logic [15:0] macro_dout;
    logic        unknown_dout = 1'b0;

    int failures = 0;
    int cases = 0;
    int unknown_flags = 0;
    bit running = 1'b0;

    fault_kind fault = NO_FAULT;
    int        fault_word, fault_bit;
    int        aggressor_word, aggressor_bit;
    logic      victim_before, aggressor_before;

    always #(PERIOD_NS / 2) clk = ~clk;

    sram_bist bist (
        .clk, .rst_n, .start,
        .mem_ce, .mem_we, .mem_addr, .mem_din, .mem_dout,
        .done, .pass, .fail_addr, .fail_data
    );

    // the controller's flops switch in zero time here, so their outputs reach the macro
    // a clock-to-q later to keep out of its hold window
    assign #(CLOCK_TO_Q_NS) macro_ce = mem_ce;
    assign #(CLOCK_TO_Q_NS) macro_we = mem_we;
    assign #(CLOCK_TO_Q_NS) macro_addr = mem_addr;
    assign #(CLOCK_TO_Q_NS) macro_din = mem_din;

    sram16x16 dut (
        .clk, .ce(macro_ce), .we(macro_we), .addr(macro_addr), .din(macro_din),
        .dout(macro_dout)
    );

    assign mem_dout = unknown_dout ? 16'hxxxx : macro_dout;

    // fault injection
    // the model stores on the rising edge, so the faulty bit is set right after it, at the
    // falling edge, and every later read sees it
    always @(negedge clk) begin
        case (fault)
            STUCK_AT_0: dut.mem[fault_word][fault_bit] = 1'b0;
            STUCK_AT_1: dut.mem[fault_word][fault_bit] = 1'b1;
            TRANSITION:
                if (victim_before === 1'b0 && dut.mem[fault_word][fault_bit] === 1'b1)
                    dut.mem[fault_word][fault_bit] = 1'b0;
            COUPLING_WORDS:
                if (aggressor_before === 1'b0 && dut.mem[aggressor_word][aggressor_bit] === 1'b1)
                    dut.mem[fault_word][fault_bit] = 1'b0;
            COUPLING_BITS:
                if (aggressor_before === 1'b0 && dut.mem[aggressor_word][aggressor_bit] === 1'b1)
                    dut.mem[fault_word][fault_bit] = 1'b1;
            default: ;
        endcase
        victim_before = dut.mem[fault_word][fault_bit];
        aggressor_before = dut.mem[aggressor_word][aggressor_bit];
    end

    task automatic check(input string name, input bit ok);
        if (!ok) begin
            failures++;
            $display("FAIL %s", name);
        end else begin
            $display("ok   %s", name);
        end
    endtask

    function automatic int unknown_bits(input logic [63:0] vector);
        int count = 0;
        for (int i = 0; i < 64; i++)
            if (vector[i] !== 1'b0 && vector[i] !== 1'b1)
                count++;
        return count;
    endfunction

    function automatic logic [63:0] controller_outputs();
        return {mem_ce, mem_we, mem_addr, mem_din, done, pass, fail_addr, fail_data};
    endfunction

    // done and pass must stay known through a run
    always @(negedge clk)
        if (running && (unknown_bits({done, pass}) != 0))
            unknown_flags++;

    task automatic reset_controller();
        rst_n = 1'b0;
        start = 1'b0;
        repeat (3) @(negedge clk);
        rst_n = 1'b1;
        @(negedge clk);
    endtask

    task automatic run_case(input string name, input fault_kind kind,
                            input int word, input int bit_index,
                            input int source_word, input int source_bit,
                            input bit expect_pass, input logic [3:0] expect_addr,
                            input logic [15:0] expect_data);
        int cycles = 0;

        cases++;
        $display("case %s", name);
        reset_controller();
        for (int w = 0; w < 16; w++)
            dut.mem[w] = 16'hxxxx;
        fault_word = word;
        fault_bit = bit_index;
        aggressor_word = source_word;
        aggressor_bit = source_bit;
        victim_before = 1'bx;
        aggressor_before = 1'bx;
        fault = kind;
        unknown_flags = 0;

        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        running = 1'b1;
        while (done !== 1'b1 && cycles < TIMEOUT_CYCLES) begin
            @(negedge clk);
            cycles++;
        end
        running = 1'b0;
        fault = NO_FAULT;

        check({name, " done"}, done === 1'b1);
        check({name, " done and pass known"}, unknown_flags == 0);
        check({name, " pass"}, pass === expect_pass);
        if (!expect_pass) begin
            check($sformatf("%s fail_addr %0d (got %0d)", name, expect_addr, fail_addr),
                  fail_addr === expect_addr);
            check($sformatf("%s fail_data %h (got %h)", name, expect_data, fail_data),
                  fail_data === expect_data);
        end
    endtask

    initial begin
        // reset with the read data unknown
        cases++;
        $display("case reset");
        start = 1'b0;
        unknown_dout = 1'b1;
        rst_n = 1'bx;
        #(0.5);
        rst_n = 1'b0;
        #(0.5);
        check("reset outputs known at once", unknown_bits(controller_outputs()) == 0);
        repeat (4) @(negedge clk);
        check("reset outputs known after 4 cycles", unknown_bits(controller_outputs()) == 0);
        rst_n = 1'b1;
        repeat (2) @(negedge clk);
        check("idle outputs known after reset", unknown_bits(controller_outputs()) == 0);
        check("idle, no done", done === 1'b0);
        unknown_dout = 1'b0;

        run_case("clean", NO_FAULT, 0, 0, 0, 0, 1'b1, 4'd0, 16'h0000);

        // word 3 bit 0 at 0: w1 of the first up r0,w1 leaves fffe, the next element's r1 reads it
        run_case("stuck_at_0", STUCK_AT_0, 3, 0, 0, 0, 1'b0, 4'd3, 16'hfffe);

        // word 9 bit 7 at 1: w0 leaves 0080, the first r0 of the up r0,w1 reads it
        run_case("stuck_at_1", STUCK_AT_1, 9, 7, 0, 0, 1'b0, 4'd9, 16'h0080);

        // word 5 bit 15 cannot rise: its first w1 leaves 7fff, read by r1 of the up r1,w0
        run_case("transition", TRANSITION, 5, 15, 0, 0, 1'b0, 4'd5, 16'h7fff);

        // word 6 bit 2 rising clears word 13 bit 2. Going up, word 6 rises while word 13 still
        // holds 0. Only in the down r0,w1 does word 6 rise after word 13 took ffff, and the down
        // r1,w0 then reads fffb there.
        run_case("coupling_words", COUPLING_WORDS, 13, 2, 6, 2, 1'b0, 4'd13, 16'hfffb);

        // word 12 bit 4 rising sets bit 5 of the same word. The solid background writes both
        // bits alike, so it hides the fault. The checkerboard w0 of 5555 over 0000 raises bit 4,
        // and the next r0 reads 5575.
        run_case("coupling_bits", COUPLING_BITS, 12, 5, 12, 4, 1'b0, 4'd12, 16'h5575);

        $display("failures = %0d", failures);
        $display("cases = %0d", cases);
        $display("bench complete");
        $finish;
    end

    initial begin
        #(200us);
        $display("bench timed out");
        $fatal(1);
    end

endmodule
