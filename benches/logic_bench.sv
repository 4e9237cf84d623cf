// -----------------------------------------------------------------------------
// logic_bench.sv  self-checking bench of the control around the model
// -----------------------------------------------------------------------------
`timescale 1ns/1ps

module logic_bench;

    localparam real TCLK  = 2 * 416.667;
    localparam int  SYNC  = 2;          // reset and enable synchronisers
    localparam int  FRAME = 12;         // S, then C0 to C10
    localparam int  LAST  = FRAME - 1;  // frame index of C10
    localparam int  LIMIT = 4000;       // clock cycles a wait may take

    logic       clk = 1'b0, pd, en = 1'b0;
    real        vin = 0.0;
    logic [9:0] d;
    logic       eoc;

    // the model with ideal parameters: a wrong code is the logic's
    sar10 dut (.vin(vin), .clk(clk), .pd(pd), .en(en), .d(d), .eoc(eoc));

    always #(TCLK / 2) clk = ~clk;

    // pd rises once every process of time 0 waits on its edges: set at its
    // declaration, rst_n would fall before the flip-flops wait for it, and
    // they would stay unknown until the first rising clock edge
    initial #0 pd = 1'b1;

    // start-up count of the RTL, fixed at elaboration
    int startup;
    initial startup = dut.ctrl.STARTUP;

    // ---- results ----------------------------------------------------------------
    int failures = 0, unknown_outputs = 0, checks = 0, codes_checked = 0, eoc_pulses = 0;

    task automatic fail(input string what);
        failures++;
        $display("FAIL: %0.3f us: %s", $realtime / 1000.0, what);
    endtask

    task automatic expect_int(input string what, input int got, input int want);
        checks++;
        if (got != want) fail($sformatf("%s: %0d, expected %0d", what, got, want));
    endtask

    // ---- inputs ----------------------------------------------------------------
    // Mid-code levels of every 7th code from 0 to 1022 in a scrambled order,
    // so that adjacent frames take distant codes, then code 1023, the span's
    // edges and levels beyond it.
    real inputs [$];
    int  next_input = 0;

    initial begin
        for (int i = 0; i < 147; i++) inputs.push_back((((i * 53) % 147) * 7 + 0.5) / 1024.0);
        inputs.push_back(1023.5 / 1024.0);
        inputs.push_back(0.0);
        inputs.push_back(1.0);
        inputs.push_back(-0.1);
        inputs.push_back(1.1);
    end

    function automatic logic [9:0] ideal_code(input real level);
        real steps;
        steps = $floor(level * 1024.0);
        if (steps < 0.0)    return 10'd0;
        if (steps > 1023.0) return 10'd1023;
        return 10'($rtoi(steps));
    endfunction

    // register in C0 to C9: decided bits, the bit under trial, clear below
    function automatic logic [9:0] trial_bits(input int frame, input logic [9:0] code);
        int k;
        if (frame < 1)     return 10'd0;
        if (frame == LAST) return code;
        k = frame - 1;
        return (code & 10'(1024 - (1 << (10 - k)))) | 10'(1 << (9 - k));
    endfunction

    // ---- reference ----------------------------------------------------------------
    // frame: -1 idle, 0 in S, 1 to 11 in C0 to C10
    int         released  = 0;      // rising edges since pd fell, up to SYNC + STARTUP
    bit   [1:0] en_seen   = 2'b00;  // en through its synchroniser
    int         frame     = -1;
    bit         eoc_ref   = 1'b0;
    bit         cen_ref   = 1'b0;
    bit   [9:0] d_ref     = 10'd0;
    bit   [9:0] code_ref  = 10'd0;
    real        level_ref = 0.0, level_out = 0.0;

    always @(posedge clk or posedge pd)
        if (pd) begin
            released = 0;
            en_seen  = 2'b00;
            frame    = -1;
            eoc_ref  = 1'b0;
            cen_ref  = 1'b0;
            d_ref    = 10'd0;
        end else begin
            // the frame logic leaves reset after the reset synchroniser,
            // and starts a frame once the start-up count has passed
            if (released >= SYNC) begin
                eoc_ref = frame == LAST;
                if (frame == LAST) begin
                    d_ref     = code_ref;
                    level_out = level_ref;
                end
                if (frame >= 0 && frame < LAST) begin
                    frame++;
                    cen_ref = 1'b1;
                end else if (en_seen[1] && (frame == LAST || released >= SYNC + startup)) begin
                    frame   = 0;
                    cen_ref = 1'b0;
                end else begin
                    frame   = -1;
                    cen_ref = en_seen[1];
                end
            end
            en_seen = {en_seen[0], en};
            if (released < SYNC + startup) released++;
        end

    // sampling instant: the falling edge in S
    always @(negedge clk) if (!pd && frame == 0) begin
        level_ref = vin;
        code_ref  = ideal_code(vin);
    end

    // the next level is applied in C5, half a frame before the sampling instant
    always @(posedge clk) begin
        #1;
        if (!pd && frame == 6) begin
            #(TCLK / 8 - 1);
            vin = inputs[next_input];
            next_input = (next_input + 1) % inputs.size();
        end
    end

    // ---- output checks ----------------------------------------------------------------
    function automatic string phase_name(input int index);
        if (index < 0)  return "idle";
        if (index == 0) return "S";
        return $sformatf("C%0d", index - 1);
    endfunction

    function automatic int unknown_bits(input logic [25:0] bits);
        int count = 0;
        for (int i = 0; i < 26; i++) if ($isunknown(bits[i])) count++;
        return count;
    endfunction

    // every output of sar10_ctrl against the reference
    task automatic check_outputs(input bit low_half);
        logic [9:0] b;
        logic       trk, hold, zero, rst, cen;
        bit         resetting;
        string      wrong;
        int         unknown;

        b    = dut.ctrl.b;
        trk  = dut.ctrl.trk;
        hold = dut.ctrl.hold;
        zero = dut.ctrl.zero;
        rst  = dut.ctrl.rst;
        cen  = dut.ctrl.cen;

        unknown = unknown_bits({b, trk, hold, zero, rst, cen, d, eoc});
        if (unknown > 0) begin
            unknown_outputs += unknown;
            fail($sformatf("%0d output bits unknown: b=%b trk=%b hold=%b zero=%b rst=%b cen=%b d=%b eoc=%b",
                           unknown, b, trk, hold, zero, rst, cen, d, eoc));
        end

        // zero and rst open on the falling edge in S and close on the rising edge after C10
        resetting = low_half ? frame < 0 : frame < 1;
        wrong = "";
        if (eoc  !== eoc_ref)                      wrong = {wrong, $sformatf(" eoc=%b/%b", eoc, eoc_ref)};
        if (trk  !== (frame == 0))                 wrong = {wrong, $sformatf(" trk=%b/%b", trk, frame == 0)};
        if (hold !== (frame >= 1))                 wrong = {wrong, $sformatf(" hold=%b/%b", hold, frame >= 1)};
        if (zero !== resetting)                    wrong = {wrong, $sformatf(" zero=%b/%b", zero, resetting)};
        if (rst  !== resetting)                    wrong = {wrong, $sformatf(" rst=%b/%b", rst, resetting)};
        if (cen  !== cen_ref)                      wrong = {wrong, $sformatf(" cen=%b/%b", cen, cen_ref)};
        if (b    !== trial_bits(frame, code_ref))  wrong = {wrong, $sformatf(" b=%b/%b", b, trial_bits(frame, code_ref))};
        if (d    !== d_ref && !eoc_ref)            wrong = {wrong, $sformatf(" d=%0d/%0d", d, d_ref)};
        checks++;
        if (wrong != "") fail($sformatf("%s, got/expected:%s", phase_name(frame), wrong));

        // a new code, against the input held at its sampling instant
        if (eoc === 1'b1 && !low_half) eoc_pulses++;
        if (eoc_ref && !low_half) begin
            codes_checked++;
            checks++;
            if (d !== d_ref) fail($sformatf("code %0d for vin = %.6f V, expected %0d", d, level_out, d_ref));
        end
    endtask

    // at reset, then in the middle of every half period
    initial begin
        #1 check_outputs(1'b0);
        forever begin
            @(clk);
            #(TCLK / 4) check_outputs(!clk);
        end
    end

    // ---- sequence helpers ----------------------------------------------------------------
    // Stimulus changes an eighth of a period after a rising edge, so that it
    // never meets a clock edge or a check.
    task automatic after_edges(input int count);
        repeat (count) @(posedge clk);
        #(TCLK / 8);
    endtask

    task automatic in_frame(input int index);
        int cycles = 0;
        do begin
            @(posedge clk);
            #1;
            cycles++;
        end while (frame != index && cycles < LIMIT);
        if (frame != index) fail($sformatf("%s never reached", phase_name(index)));
        #(TCLK / 8 - 1);
    endtask

    // comparator decisions: clk falling with cen high
    int decisions = 0;
    always @(negedge clk) if (!pd && dut.ctrl.cen === 1'b1) decisions++;

    // sampling instants, for the latency in time
    realtime zero_fell = 0.0;
    always @(negedge dut.ctrl.zero) zero_fell = $realtime;

    // rising edges from now to the first S (trk) and to the first eoc; time
    // from now to the sampling instant of the first code
    task automatic latency(input string what, input int want_trk, output real to_sample_us);
        int      edges = 0, to_trk = -1, to_eoc = -1;
        realtime start = $realtime;
        while (to_eoc < 0 && edges < LIMIT) begin
            @(posedge clk);
            edges++;
            #(TCLK / 4);
            if (to_trk >= 0 && eoc === 1'b1) to_eoc = edges;
            if (to_trk < 0 && dut.ctrl.trk === 1'b1) to_trk = edges;
        end
        expect_int({what, ": rising edges to the first S"}, to_trk, want_trk);
        expect_int({what, ": rising edges to the first eoc"}, to_eoc, want_trk + FRAME);
        to_sample_us = (zero_fell - start) / 1000.0;
        after_edges(1);
    endtask

    // eoc pulses over the next rising edges
    task automatic eocs_over(input string what, input int edges, input int want);
        int start = eoc_pulses;
        after_edges(edges);
        expect_int({what, ": eoc pulses"}, eoc_pulses - start, want);
    endtask

    task automatic expect_reset_state(input string what);
        checks++;
        if (d !== 10'd0 || eoc !== 1'b0 || dut.ctrl.b !== 10'd0 || dut.ctrl.trk !== 1'b0 ||
            dut.ctrl.hold !== 1'b0 || dut.ctrl.cen !== 1'b0 || dut.ctrl.zero !== 1'b1 || dut.ctrl.rst !== 1'b1)
            fail($sformatf("%s: not reset: d=%0d eoc=%b b=%b trk=%b hold=%b cen=%b zero=%b rst=%b", what,
                           d, eoc, dut.ctrl.b, dut.ctrl.trk, dut.ctrl.hold, dut.ctrl.cen, dut.ctrl.zero, dut.ctrl.rst));
    endtask

    // ---- sequences ----------------------------------------------------------------
    initial begin
        int  first;
        real wake_us, enable_us, unused_us;

        // wake from reset at time 0, en high as in the converter's benches
        vin = inputs[0];
        next_input = 1;
        en = 1'b1;
        after_edges(3);
        expect_reset_state("pd high from time 0");
        pd = 1'b0;
        first = decisions;
        latency("wake with en high", SYNC + startup + 1, wake_us);
        // the start-up cycle's decision, then C0 to C10
        expect_int("wake with en high: decisions to the first eoc", decisions - first, startup + 11);

        // codes across the span, back to back
        first = codes_checked;
        eocs_over("back to back", FRAME * (inputs.size() + 1), inputs.size() + 1);
        expect_int("codes over the span", codes_checked - first, inputs.size() + 1);

        // en falls in C5: the frame finishes and presents its code, no new frame
        in_frame(6);
        en = 1'b0;
        eocs_over("en dropped in C5", 4 * FRAME, 1);

        // en rises again from idle
        en = 1'b1;
        latency("en raised from idle", SYNC + 1, enable_us);
        eocs_over("after en raised", 10 * FRAME, 10);

        // en low for a part of one half period: never seen
        in_frame(3);
        en = 1'b0;
        #(TCLK / 16) en = 1'b1;
        eocs_over("en low for 52 ns", 4 * FRAME, 4);

        // en low over the rising edge that starts C4: enabled is low at the
        // edge that starts C6 alone, so the stream goes on
        in_frame(4);
        en = 1'b0;
        after_edges(1);
        en = 1'b1;
        eocs_over("en low over one edge in C3", 4 * FRAME, 4);

        // en low over the edge that starts C9: seen at the end of C10, which
        // ends the stream, then resumes as from idle
        in_frame(9);
        en = 1'b0;
        after_edges(1);
        en = 1'b1;
        latency("en low over the edge that starts C9", SYNC + 1, unused_us);
        eocs_over("after the resumed stream", 4 * FRAME, 4);

        // en high over one rising edge from idle: exactly one frame
        en = 1'b0;
        after_edges(2 * FRAME);
        en = 1'b1;
        after_edges(1);
        en = 1'b0;
        eocs_over("en high over one edge", 4 * FRAME, 1);

        // pd raised in C3: everything resets at once, then wakes with en high
        en = 1'b1;
        latency("en raised before pd", SYNC + 1, unused_us);
        in_frame(4);
        pd = 1'b1;
        #1 expect_reset_state("pd raised in C3");
        eocs_over("pd high for five cycles", 5, 0);
        expect_reset_state("pd held high");
        pd = 1'b0;
        latency("wake after pd in C3", SYNC + startup + 1, unused_us);
        eocs_over("after the wake", 3 * FRAME, 3);

        // a short pd pulse in S while eoc is high: d clears at once
        in_frame(0);
        expect_int("eoc before the pd pulse in S", eoc, 1);
        pd = 1'b1;
        #1 expect_reset_state("pd pulse in S");
        #(TCLK / 16) pd = 1'b0;
        latency("wake after a pd pulse in S", SYNC + startup + 1, unused_us);

        // pd with en low: the wake leaves the converter idle until en rises
        after_edges(1);
        pd = 1'b1;
        en = 1'b0;
        after_edges(3);
        pd = 1'b0;
        first = decisions;
        eocs_over("woken with en low", 3 * FRAME, 0);
        expect_int("woken with en low: decisions in the idle", decisions - first, 0);
        en = 1'b1;
        first = decisions;
        latency("en raised after a wake with en low", SYNC + 1, unused_us);
        // no decision before the frame: the first one, in C0, follows the idle
        expect_int("en raised after a wake with en low: decisions to the first eoc", decisions - first, 11);
        eocs_over("after en raised", 3 * FRAME, 3);

        // en falls while pd is high: no frame after the wake
        in_frame(2);
        pd = 1'b1;
        after_edges(1);
        en = 1'b0;
        after_edges(1);
        pd = 1'b0;
        eocs_over("en fell during pd", 3 * FRAME, 0);

        $display("codes_checked = %0d", codes_checked);
        $display("eoc_pulses = %0d", eoc_pulses);
        $display("checks = %0d", checks);
        $display("startup_cycles = %0d", startup);
        // pd and en change an eighth of a period after a rising edge
        $display("wake_to_sample_us = %.3f", wake_us);
        $display("enable_to_sample_us = %.3f", enable_us);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("logic_bench: end of run");
        $finish;
    end

endmodule
