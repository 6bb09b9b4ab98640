// Successive-approximation search for the 5-bit feedback current trim code.
// A rising edge of test starts the sequence: WAIT_CYCLES idle cycles while the
// replicas and the comparator start, then BIT_CYCLES cycles per bit from the MSB
// down, where the trial bit is cleared when cmp reports the replica ratio too high.
// The result goes out MSB first on scan_out with an end-of-range flag, and done
// stays asserted until test falls.
// With test low, scan_in is shifted in MSB first on every clock edge, and a
// load strobe applies that stored code and sends the same frame out on scan_out.

module trim_sar (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       test,
    input  logic       cmp,
    input  logic       scan_in,
    input  logic       load,
    output logic [4:0] code,
    output logic       scan_out,
    output logic       done
);

    localparam logic [2:0] IDLE   = 3'd0;
    localparam logic [2:0] SETTLE = 3'd1;
    localparam logic [2:0] SEARCH = 3'd2;
    localparam logic [2:0] SHIFT  = 3'd3;
    localparam logic [2:0] FINISH = 3'd4;

    localparam logic [4:0] MIDSCALE = 5'b10000;

    // cmp is sampled by the flip-flop one edge before the logic reads it, so the
    // analog path has BIT_CYCLES - 1 cycles from a code edge to its decision. The
    // slowest start (en_pf low, ss_cold) settles in 1.02 us, within the wait, and the
    // slowest code step within half an LSB takes 0.12 us, within a quarter LSB 0.24 us,
    // against 0.3 us for a bit.
    localparam int WAIT_CYCLES = 10;
    localparam int BIT_CYCLES  = 4;
    localparam int FRAME_BITS  = 6;
    localparam logic [3:0] WAIT_LAST  = 4'(WAIT_CYCLES - 1);
    localparam logic [3:0] BIT_LAST   = 4'(BIT_CYCLES - 1);
    localparam logic [3:0] SHIFT_LAST = 4'(FRAME_BITS - 1);

    logic       test_q;
    logic       start;
    logic [2:0] state;
    logic [3:0] count;
    logic [4:0] trial;
    logic [5:0] frame;
    logic [4:0] kept;
    logic       end_of_range;
    logic [4:0] shifted;
    logic       shifted_end_of_range;

    // test comes from the tester synchronous to clk, so it is not synchronised
    // and one register stage is enough for the edge detect.
    assign start = test && !test_q;

    // Keep or clear the trial bit
    always_comb begin
        kept         = cmp ? (code & ~trial) : code;
        end_of_range = (kept == 5'd0) || (kept == 5'd31);
    end

    assign shifted_end_of_range = (shifted == 5'd0) || (shifted == 5'd31);

    assign scan_out = frame[5];

    // Sequence, counted in clk edges from the first edge that sees test high (E0),
    // with W = WAIT_CYCLES and B = BIT_CYCLES:
    //   E0                 start detected, wait begins
    //   EW                 bit 4 trial set
    //   EW+B .. EW+5B      bits 4..0 decided, next trial set; EW+5B loads the frame
    //   EW+5B+1 .. EW+5B+5 frame shifted, flag on scan_out after EW+5B+5
    //   EW+5B+6            done asserted
    // That is W + 5B + 7 edges from the rise of test to done.
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            test_q  <= 1'b0;
            state   <= IDLE;
            count   <= 4'd0;
            trial   <= 5'd0;
            code    <= MIDSCALE;
            frame   <= 6'd0;
            shifted <= MIDSCALE;  // a load strobe before any shift keeps the nominal code
            done    <= 1'b0;
        end else begin
            test_q <= test;

            // Idle, scan-in shift and load with test low
            if (!test) begin
                state   <= IDLE;
                count   <= 4'd0;
                trial   <= 5'd0;
                done    <= 1'b0;
                shifted <= {shifted[3:0], scan_in};
                if (load) begin
                    code  <= shifted;
                    frame <= {shifted, shifted_end_of_range};
                end else if (test_q) begin
                    frame <= 6'd0;  // drops a search frame cut short by test falling
                end else begin
                    frame <= frame << 1;
                end
            end else if (start) begin
                state <= SETTLE;
                count <= 4'd0;
                trial <= 5'd0;
                frame <= 6'd0;
                done  <= 1'b0;
            end else begin
                case (state)
                    SETTLE: begin
                        count <= count + 4'd1;
                        if (count == WAIT_LAST) begin
                            count <= 4'd0;
                            state <= SEARCH;
                            trial <= MIDSCALE;
                            code  <= MIDSCALE;
                        end
                    end

                    SEARCH: begin
                        count <= count + 4'd1;
                        if (count == BIT_LAST) begin
                            count <= 4'd0;
                            code  <= kept | (trial >> 1);
                            trial <= trial >> 1;
                            if (trial[0]) begin
                                state <= SHIFT;
                                frame <= {kept, end_of_range};
                            end
                        end
                    end

                    SHIFT: begin
                        count <= count + 4'd1;
                        frame <= frame << 1;
                        if (count == SHIFT_LAST) begin
                            state <= FINISH;
                            done  <= 1'b1;
                        end
                    end

                    default: ;
                endcase
            end
        end
    end

endmodule
