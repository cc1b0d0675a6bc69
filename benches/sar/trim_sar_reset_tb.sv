// Reset tests of trim_sar: a PD pulse, and wakes from a switched-off rail
`timescale 1ns / 1ps

module trim_sar_reset_tb;

    localparam realtime PERIOD = 10_000.0;

    // die model of the wake searches, as in trim_sar_tb
    localparam logic [4:0] TARGET = 5'b01101;
    localparam realtime LATENCY = 8_500.0;

    // switched rail, after PD falls, and SW_READY after the rail
    localparam realtime RAIL_RISE = 50.0;
    localparam realtime READY_DELAY = 1_000.0;
    localparam int WAKES = 4;

    // pins on the always-on side
    logic       tclk = 1'b0;
    logic       tm = 1'b1;
    logic       pd = 1'b0;
    logic       sw_ready = 1'b1;
    logic [4:0] trim = 5'b10110;
    logic       bod33 = 1'b0;

    // The receivers of trim_sar sit on its own rail, so while that rail is
    // down every input reads x as well as every flop.
    logic       rail_up = 1'b1;
    logic       die_model = 1'b0;
    logic [4:0] code;
    logic [4:0] tcode;
    logic       search;
    logic [10:0] unknown = '0;
    logic [4:0] clean_result;
    int         failures = 0;

    trim_sar dut (
        .tclk    (rail_up ? tclk : 1'bx),
        .tm      (rail_up ? tm : 1'bx),
        .pd      (rail_up ? pd : 1'bx),
        .sw_ready(rail_up ? sw_ready : 1'bx),
        .trim    (rail_up ? trim : 5'bxxxxx),
        .bod33   (rail_up ? bod33 : 1'bx),
        .code    (code),
        .tcode   (tcode),
        .search  (search)
    );

    always #(PERIOD / 2.0) tclk = ~tclk;

    // both decisions are taken during the first search
    always @(negedge tclk) if (!die_model) bod33 = ~bod33;

    // BOD33 follows each code change after the macro's latency
    always @(code or die_model) if (die_model) bod33 <= #(LATENCY) (code > TARGET);

    task automatic sample();
        for (int bit_index = 0; bit_index < 5; bit_index++) begin
            if ($isunknown(code[bit_index])) unknown[bit_index] = 1'b1;
            if ($isunknown(tcode[bit_index])) unknown[5 + bit_index] = 1'b1;
        end
        if ($isunknown(search)) unknown[10] = 1'b1;
    endtask

    task automatic sampled_edges(int count);
        repeat (count) begin
            @(posedge tclk);
            #(10.0);
            sample();
            @(negedge tclk);
            sample();
        end
    endtask

    task automatic check_result(string name);
        if (tcode !== clean_result) begin
            failures++;
            $display("FAIL %0.3f us: tcode = %b after %s, %b after a clean search", $realtime / 1000.0,
                     tcode, name, clean_result);
        end
    endtask

    // PD rises, SW_READY falls, and the rail goes down with every flop
    // unknown. PD then falls at a phase of TCLK, the rail comes back and
    // SW_READY rises a while later, with TM high throughout.
    task automatic wake(int phase);
        @(posedge tclk);
        #(0.2 * PERIOD);
        pd = 1'b1;
        #(10.0);
        sw_ready = 1'b0;
        #(100.0);
        rail_up = 1'b0;
        force dut.sync = 'x;
        force dut.step = 'x;
        force dut.sar = 'x;
        force dut.done = 'x;
        #(1.0);
        release dut.sync;
        release dut.step;
        release dut.sar;
        release dut.done;

        #(1.3 * PERIOD + phase * PERIOD / WAKES);
        pd = 1'b0;
        #(RAIL_RISE);
        rail_up = 1'b1;
        #(1.0);
        sample();
        #(READY_DELAY - RAIL_RISE - 1.0);
        sample();
        sw_ready = 1'b1;
        #(1.0);
        sample();

        sampled_edges(12);
        check_result($sformatf("wake %0d", phase));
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

        sampled_edges(12);

        // a clean search on the die model, from a PD pulse
        trim = 5'b00110;
        die_model = 1'b1;
        #(LATENCY + 100.0);
        pd = 1'b1;
        #(PERIOD);
        pd = 1'b0;
        sampled_edges(12);
        clean_result = tcode;
        if (clean_result !== TARGET) begin
            failures++;
            $display("FAIL %0.3f us: clean search gave tcode = %b, expected %b", $realtime / 1000.0,
                     clean_result, TARGET);
        end

        for (int phase = 0; phase < WAKES; phase++) wake(phase);

        $display("unknown_outputs = %0d", $countones(unknown));
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
