// Reset test of trim_sar: output bits left unknown after a PD pulse
`timescale 1ns / 1ps

module trim_sar_reset_tb;

    localparam realtime PERIOD = 10_000.0;

    logic       tclk = 1'b0;
    logic       tm = 1'b1;
    logic       pd = 1'b0;
    logic [4:0] trim = 5'b10110;
    logic       bod33 = 1'b0;
    logic [4:0] code;
    logic [4:0] tcode;
    logic [9:0] unknown = '0;

    trim_sar dut (
        .tclk (tclk),
        .tm   (tm),
        .pd   (pd),
        .trim (trim),
        .bod33(bod33),
        .code (code),
        .tcode(tcode)
    );

    always #(PERIOD / 2.0) tclk = ~tclk;

    // both decisions are taken during the search
    always @(negedge tclk) bod33 = ~bod33;

    task automatic sample();
        for (int bit_index = 0; bit_index < 5; bit_index++) begin
            if ($isunknown(code[bit_index])) unknown[bit_index] = 1'b1;
            if ($isunknown(tcode[bit_index])) unknown[5 + bit_index] = 1'b1;
        end
    endtask

    // With TM high and PD low from time zero nothing resets the flops, and
    // the outputs can read x until PD rises. The reset is PD's rising edge,
    // and every sample from then on counts: during the pulse, through the
    // search that follows and while TCODE is held.
    initial begin
        #(2.3 * PERIOD);
        pd = 1'b1;
        #(1.0);
        sample();

        #(1.4 * PERIOD);
        sample();
        pd = 1'b0;
        #(1.0);
        sample();

        repeat (12) begin
            @(posedge tclk);
            #(10.0);
            sample();
            @(negedge tclk);
            sample();
        end

        $display("unknown_outputs = %0d", $countones(unknown));
        $finish;
    end

endmodule
