// Offset trim search of the dsm modulator and the comparator's dither source.
module trim_search (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       bs,
    output logic       test,
    output logic       dith,
    output logic [7:0] trim,
    output logic       done
);

    localparam logic [16:0] SETTLE_CLOCKS = 17'd1024;
    localparam logic [16:0] LAST_CLOCK = 17'd66559;  // 1024 settling and 65536 counted
    localparam logic [16:0] HALF_COUNT = 17'd32768;
    localparam logic [7:0] MID_CODE = 8'd128;

    // DITHER
    logic [15:0] lfsr;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            lfsr <= 16'hACE1;
        else
            lfsr <= {lfsr[0] ^ lfsr[2] ^ lfsr[3] ^ lfsr[5], lfsr[15:1]};

    assign dith = lfsr[0];

    // SEARCH
    logic        start_q;
    logic [16:0] clock_count;
    logic [16:0] ones;
    logic [2:0]  bit_index;
    logic [16:0] ones_next;
    logic [7:0]  decided;

    // The last counted sample is taken on the boundary edge itself, so the decision reads the sum.
    assign ones_next = ones + {16'd0, bs};

    always_comb begin
        decided = trim;
        decided[bit_index] = ones_next <= HALF_COUNT;
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            start_q <= 1'b0;
            test <= 1'b0;
            done <= 1'b0;
            trim <= MID_CODE;
            bit_index <= 3'd7;
            clock_count <= '0;
            ones <= '0;
        end else begin
            start_q <= start;
            if (!test) begin
                if (start && !start_q) begin
                    test <= 1'b1;
                    done <= 1'b0;
                    trim <= MID_CODE;
                    bit_index <= 3'd7;
                    clock_count <= '0;
                    ones <= '0;
                end
            end else if (clock_count != LAST_CLOCK) begin
                clock_count <= clock_count + 17'd1;
                if (clock_count >= SETTLE_CLOCKS)
                    ones <= ones_next;
            end else begin
                clock_count <= '0;
                ones <= '0;
                if (bit_index == 3'd0) begin
                    trim <= decided;
                    test <= 1'b0;
                    done <= 1'b1;
                end else begin
                    trim <= decided | (8'd1 << (bit_index - 3'd1));
                    bit_index <= bit_index - 3'd1;
                end
            end
        end

endmodule
