// Self-checking bench of trim_sar around a die model with a late BOD33
`timescale 1ns / 1ps

module trim_sar_tb;

    // die model, in microvolts
    localparam int RAIL_UV = 2_900_000;
    localparam int STEP_UV = 9_650;
    localparam int DIE_OFFSETS_UV[3] = '{0, 4_825, 9_649};

    // The slow case runs at 10 kHz, where the period is ten times the longest
    // latency, so the phase sweep covers a long stretch with BOD33 settled.
    localparam realtime FAST_PERIOD = 10_000.0;
    localparam realtime SLOW_PERIOD = 100_000.0;
    localparam realtime LATENCIES[4] = '{8_500.0, 9_000.0, 9_500.0, 9_900.0};
    localparam realtime SETTLE = 10.0;
    localparam int PHASES = 12;
    localparam int HELD_EDGES = 16;

    logic       tclk = 1'b0;
    logic       tm = 1'b0;
    logic       pd = 1'b0;
    logic       sw_ready = 1'b1;
    logic [4:0] trim = 5'b00000;
    logic       bod33 = 1'b0;
    logic [4:0] code;
    logic [4:0] tcode;
    logic       searching;

    realtime period = FAST_PERIOD;
    realtime latency = LATENCIES[0];
    int      target = 0;
    int      die_offset_uv = 0;
    int      failures = 0;
    string   setting = "power-up";

    trim_sar dut (
        .tclk    (tclk),
        .tm      (tm),
        .pd      (pd),
        .sw_ready(sw_ready),
        .trim    (trim),
        .bod33   (bod33),
        .code    (code),
        .tcode   (tcode),
        .search  (searching)
    );

    always #(period / 2.0) tclk = ~tclk;

    // Target code T means vth(T) <= 2.90 V < vth(T+1), and a higher code gives
    // a higher threshold.
    function automatic int threshold_uv(logic [4:0] value);
        return RAIL_UV + STEP_UV * (int'(value) - target) - die_offset_uv;
    endfunction

    // BOD33 follows each code change after the macro's latency (transport delay)
    always @(code or target or die_offset_uv)
        bod33 <= #(latency) (threshold_uv(code) > RAIL_UV);

    task automatic check(string name, logic [4:0] got, logic [4:0] want);
        if (got !== want) begin
            failures++;
            $display("FAIL %0.3f us: %s = %b, expected %b (%s)", $realtime / 1000.0, name, got, want, setting);
        end
    endtask

    task automatic check_idle();
        check("code", code, trim);
        check("tcode", tcode, 5'b00000);
        check("search", 5'(searching), 5'b00000);
    endtask

    // state after edge n of a search counted from its release
    task automatic check_edge(int edge_count);
        if (edge_count < 3) check("code", code, trim);
        if (edge_count == 3) check("code", code, 5'b10000);
        // SEARCH from the second edge, through the decision of the LSB on the eighth
        check("search", 5'(searching), 5'(edge_count >= 2 && edge_count < 8));
        if (edge_count < 8) begin
            check("tcode", tcode, 5'b00000);
        end else begin
            check("tcode", tcode, target[4:0]);
            check("code", code, target[4:0]);
        end
    endtask

    task automatic next_edge();
        @(posedge tclk);
        #(SETTLE);
    endtask

    // The fused code is chosen so that its BOD33 disagrees with the one of
    // 10000, and a decision that reads BOD33 before the search code has
    // reached the die takes the wrong branch.
    function automatic logic [4:0] fused_code(int value);
        return (value < 16) ? 5'(value / 2) : 5'(31 - (31 - value) / 2);
    endfunction

    task automatic set_die(int target_code, int offset_index);
        target = target_code;
        die_offset_uv = DIE_OFFSETS_UV[offset_index];
        trim = fused_code(target_code);
    endtask

    // TM rises at a phase of the TCLK period with BOD33 settled on the fused code
    task automatic raise_tm(int phase);
        #(latency + 100.0);
        @(posedge tclk);
        #(period * (phase + 0.5) / PHASES);
        check_idle();
        tm = 1'b1;
        #(1.0);
        check_idle();
    endtask

    task automatic drop_tm();
        #(period * 0.37);
        tm = 1'b0;
        #(1.0);
        check_idle();
    endtask

    task automatic search(int phase);
        raise_tm(phase);
        for (int edge_count = 1; edge_count <= HELD_EDGES; edge_count++) begin
            next_edge();
            check_edge(edge_count);
        end
        drop_tm();
    endtask

    // kinds of reset pulse
    localparam int SHORT_PD = 0;
    localparam int LONG_PD = 1;
    localparam int TM_LOW = 2;
    localparam int RAIL_DOWN = 3;
    localparam int KINDS = 4;

    task automatic hold_reset(int kind, bit held);
        case (kind)
            TM_LOW:    tm = ~held;
            RAIL_DOWN: sw_ready = ~held;
            default:   pd = held;
        endcase
    endtask

    // A reset pulse on PD, TM or SW_READY that starts after edge pulse_edge,
    // holds for held_edges edges and is followed by a whole search.
    task automatic interrupted_search(int phase, int pulse_edge, int held_edges, int kind);
        raise_tm(phase);
        for (int edge_count = 1; edge_count <= pulse_edge; edge_count++) begin
            next_edge();
            check_edge(edge_count);
        end

        #(period * 0.3);
        hold_reset(kind, 1'b1);
        #(1.0);
        check_idle();
        repeat (held_edges) begin
            next_edge();
            check_idle();
        end
        #(period * 0.2);
        check_idle();
        hold_reset(kind, 1'b0);
        #(1.0);
        check_idle();

        for (int edge_count = 1; edge_count <= HELD_EDGES; edge_count++) begin
            next_edge();
            check_edge(edge_count);
        end
        drop_tm();
    endtask

    // code follows every TRIM bit while TM is low
    task automatic walk_trim();
        for (int bit_index = 0; bit_index < 5; bit_index++) begin
            trim = 5'b00001 << bit_index;
            #(1.0);
            check_idle();
            trim = ~(5'b00001 << bit_index);
            #(1.0);
            check_idle();
        end
    endtask

    initial begin
        #(1.0);
        check_idle();

        for (int rate = 0; rate < 2; rate++) begin
            period = (rate == 0) ? FAST_PERIOD : SLOW_PERIOD;
            for (int target_code = 0; target_code < 32; target_code++) begin
                walk_trim();

                // every latency at every TM phase
                for (int latency_index = 0; latency_index < 4; latency_index++) begin
                    latency = LATENCIES[latency_index];
                    for (int phase = 0; phase < PHASES; phase++) begin
                        set_die(target_code, phase % 3);
                        setting = $sformatf("target %0d, period %0.0f us, latency %0.1f us, TM phase %0d/%0d, offset %0d uV",
                                            target_code, period / 1000.0, latency / 1000.0, phase, PHASES, die_offset_uv);
                        search(phase);
                    end
                end

                // a short PD pulse between edges, a long one across two edges,
                // TM low, and SW_READY low across an edge
                latency = LATENCIES[3];
                for (int pulse_edge = 3; pulse_edge <= 9; pulse_edge++) begin
                    for (int kind = 0; kind < KINDS; kind++) begin
                        set_die(target_code, (pulse_edge + kind) % 3);
                        setting = $sformatf("target %0d, period %0.0f us, latency %0.1f us, %s after edge %0d",
                                            target_code, period / 1000.0, latency / 1000.0,
                                            (kind == SHORT_PD) ? "short PD pulse" : (kind == LONG_PD) ? "long PD pulse" :
                                            (kind == TM_LOW) ? "TM low" : "SW_READY low",
                                            pulse_edge);
                        interrupted_search((pulse_edge * 5 + kind) % PHASES, pulse_edge,
                                           (kind == LONG_PD || kind == RAIL_DOWN) ? 2 : 0, kind);
                    end
                end
            end
        end

        $display("failures = %0d", failures);
        $finish;
    end

endmodule
