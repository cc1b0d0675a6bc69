// Trim search controller of reed-sentry, in the DVDD12 domain.
// While TM is low, or the search has not loaded its first code, the fused TRIM
// code drives the bandgap trim. With TM high and PD low the controller leaves
// reset through a two-flop synchroniser on TCLK, loads 10000 on the next edge
// and then decides one bit a TCLK edge from the MSB: a high BOD33 means the
// threshold is still above the forced rail, so the bit under test is cleared.
// TCODE shows the result from the eighth edge on and reads 00000 otherwise.
// SEARCH is high from the second edge until the last decision; the divider
// then reads the forced rail half a trim step high, so the search ends on the
// code nearer the target rather than always on the one below it.
// TM low, PD high or SW_READY low resets the search at once. The logic runs
// from a rail that is switched off in power-down, and SW_READY, from the
// always-on side, rises only once that rail is back up.

module trim_sar (
    input  logic       tclk,
    input  logic       tm,
    input  logic       pd,
    input  logic       sw_ready,
    input  logic [4:0] trim,
    input  logic       bod33,
    output logic [4:0] code,
    output logic [4:0] tcode,
    output logic       search
);

    logic       search_reset_n;
    logic [1:0] sync;
    logic [2:0] step;
    logic [4:0] sar;
    logic       done;

    assign search_reset_n = tm & ~pd & sw_ready;

    // reset release synchroniser
    always_ff @(posedge tclk or negedge search_reset_n) begin
        if (!search_reset_n) sync <= 2'b00;
        else                 sync <= {sync[0], 1'b1};
    end

    // search: step 0 loads, steps 1 to 5 decide bits 4 to 0
    always_ff @(posedge tclk or negedge search_reset_n) begin
        if (!search_reset_n) begin
            step <= 3'd0;
            sar  <= 5'b10000;
            done <= 1'b0;
        end else if (sync[1] && !done) begin
            if (step == 3'd0) begin
                sar <= 5'b10000;
            end else begin
                for (int bit_index = 0; bit_index < 5; bit_index++) begin
                    if (bit_index == 5 - int'(step)) begin
                        if (bod33) sar[bit_index] <= 1'b0;
                        if (bit_index > 0) sar[bit_index - 1] <= 1'b1;
                    end
                end
            end
            if (step == 3'd5) done <= 1'b1;
            step <= step + 3'd1;
        end
    end

    // The search drives the trim only once it has loaded, so no register's
    // power-up value reaches the ladder.
    assign code  = (search_reset_n && step != 3'd0) ? sar : trim;
    assign tcode = done ? sar : 5'b00000;
    assign search = search_reset_n && sync[1] && !done;

endmodule
