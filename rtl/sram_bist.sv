module sram_bist (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    output logic        mem_ce,
    output logic        mem_we,
    output logic [3:0]  mem_addr,
    output logic [15:0] mem_din,
    input  logic [15:0] mem_dout,
    output logic        done,
    output logic        pass,
    output logic [3:0]  fail_addr,
    output logic [15:0] fail_data
);

    // march position
    logic       busy;
    logic [1:0] draining;
    logic       checkerboard;
    logic [2:0] element;
    logic [3:0] count;
    logic       second;

    logic        two_ops;
    logic        descending;
    logic        write_op;
    logic        ones;
    logic [3:0]  address;
    logic [15:0] background;
    logic        word_done;
    logic        element_done;
    logic        test_done;

    // elements 0 to 5: w0, r0 w1, r1 w0, r0 w1 down, r1 w0 down, r0
    always_comb begin
        two_ops = element != 3'd0 && element != 3'd5;
        descending = element == 3'd3 || element == 3'd4;
        write_op = element == 3'd0 || (two_ops && second);
        if (write_op)
            ones = element == 3'd1 || element == 3'd3;
        else
            ones = element == 3'd2 || element == 3'd4;

        address = descending ? ~count : count;

        word_done = !two_ops || second;
        element_done = word_done && count == 4'd15;
        test_done = element_done && element == 3'd5 && checkerboard;
    end

    assign background = !checkerboard ? 16'h0000 : address[0] ? 16'haaaa : 16'h5555;

    // sequencer
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            busy <= 1'b0;
            draining <= 2'b00;
            done <= 1'b0;
            checkerboard <= 1'b0;
            element <= 3'd0;
            count <= 4'd0;
            second <= 1'b0;
            mem_ce <= 1'b0;
            mem_we <= 1'b0;
            mem_addr <= 4'd0;
            mem_din <= 16'h0000;
        end else if (busy) begin
            mem_ce <= 1'b1;
            mem_we <= write_op;
            mem_addr <= address;
            // a read carries its expected word on din, where the macro ignores it
            mem_din <= ones ? ~background : background;

            second <= two_ops && !second;
            if (word_done)
                count <= count + 4'd1;
            if (element_done) begin
                if (element == 3'd5) begin
                    element <= 3'd0;
                    checkerboard <= 1'b1;
                end else begin
                    element <= element + 3'd1;
                end
            end
            if (test_done) begin
                busy <= 1'b0;
                draining <= 2'b01;
            end
        end else begin
            mem_ce <= 1'b0;
            mem_we <= 1'b0;

            // the last read reaches the macro one edge later and is compared on the next
            draining <= {draining[0], 1'b0};
            if (draining[1])
                done <= 1'b1;
            if (start && draining == 2'b00) begin
                busy <= 1'b1;
                done <= 1'b0;
                checkerboard <= 1'b0;
                element <= 3'd0;
                count <= 4'd0;
                second <= 1'b0;
            end
        end
    end

    // read in flight
    logic        check;
    logic [3:0]  check_addr;
    logic [15:0] check_data;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            check <= 1'b0;
            check_addr <= 4'd0;
            check_data <= 16'h0000;
        end else begin
            check <= mem_ce && !mem_we;
            check_addr <= mem_addr;
            check_data <= mem_din;
        end
    end

    // compare
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            pass <= 1'b0;
            fail_addr <= 4'd0;
            fail_data <= 16'h0000;
        end else if (start && !busy && draining == 2'b00) begin
            pass <= 1'b1;
            fail_addr <= 4'd0;
            fail_data <= 16'h0000;
        end else if (check && mem_dout !== check_data) begin
            // !== also catches an unknown word in simulation
            pass <= 1'b0;
            if (pass) begin
                fail_addr <= check_addr;
                fail_data <= mem_dout;
            end
        end
    end

endmodule
