// Self-checking testbench of the controller inside the ideal converter model.
`timescale 1ns / 1ps

module fsm_bench;

    localparam real PERIOD = 500.0;
    localparam real VCM = 0.6;
    localparam real BAND = 0.02;              // th_hi - th_lo
    localparam real LSB = 2.4 / 1024;
    localparam int CYCLES_MAX = 2000;

    `include "harness.svh"

    initial begin
        inp = VCM;
        inn = VCM;
        th_hi = VCM + BAND / 2.0;
        th_lo = VCM - BAND / 2.0;
        cont = 1'b0;
    end

    // FAILURES
    integer failures = 0;
    integer codes_expected = 0;
    integer codes_seen = 0;
    integer wakes = 0;

    task automatic fail(input string message);
        failures++;
        $display("FAIL at %0.0f ns: %0s", $realtime, message);
    endtask

    // INPUTS
    function automatic real centre(input integer code);
        return (code - 512 + 0.5) * LSB;
    endfunction

    function automatic integer ideal_code(input real volts);
        integer code;
        code = 512 + $rtoi($floor(volts / LSB));
        return code < 0 ? 0 : code > 1023 ? 1023 : code;
    endfunction

    function automatic real differential();
        return inp - inn;
    endfunction

    task automatic drive(input real volts);
        inp = VCM + volts / 2.0;
        inn = VCM - volts / 2.0;
    endtask

    // EXPECTED DETECTOR AND FRAMES
    logic [1:0] band_side = 2'b00;      // {above, below} at the last falling edge
    real frame_start_ns = -1.0;         // r0 of the running frame
    logic [1:0] frame_cause;            // flags expected with the running frame's code
    logic fresh = 1'b1;                 // reset or enabled again, no frame since
    logic sampled_in_frame;
    real sampled;

    always @(negedge clk) band_side = {differential() > BAND, differential() < -BAND};

    always @(negedge rst_n or negedge en) fresh = 1'b1;

    // A frame that starts from sleep (or from disable) gets the detector's flags of the edge that woke it; the
    // first frame after enabling in continuous mode starts on a blanked edge, so it carries none.
    always @(posedge awake) begin
        wakes++;
        frame_start_ns = $realtime;
        frame_cause = cont && fresh ? 2'b00 : band_side;
        fresh = 1'b0;
        sampled_in_frame = 1'b0;
        #1;
        if (!dut.sample) fail("sampler not tracking at the start of a frame");
    end

    always @(negedge awake) begin
        #2;
        if (!awake) frame_start_ns = -1.0;
    end

    always @(negedge dut.sample)
        if (rst_n && en) begin
            if (frame_start_ns < 0) fail("sampler opened outside a frame");
            else if ($realtime - frame_start_ns != 6 * PERIOD)
                fail($sformatf("sampler opened %0.0f ns after the frame's r0, expected %0.0f",
                               $realtime - frame_start_ns, 6 * PERIOD));
            if (dut.cdn_p !== 9'd0 || dut.cdn_n !== 9'd0 || dut.cup_p !== 8'hff || dut.cup_n !== 8'hff)
                fail("DAC not at its reset state when the sampler opened");
            sampled = differential();
            sampled_in_frame = 1'b1;
        end

    // CODES, FLAGS AND FRAME LENGTH
    always @(posedge valid) begin
        real at;
        integer expected;

        at = $realtime;
        #1;
        codes_seen++;
        if (frame_start_ns < 0) fail("valid without a frame");
        else if (at - frame_start_ns != 16 * PERIOD)
            fail($sformatf("valid %0.0f ns after the frame's r0, expected %0.0f", at - frame_start_ns, 16 * PERIOD));
        if (!sampled_in_frame) fail("valid for a frame whose sampler never opened");
        expected = ideal_code(sampled);
        if (dout !== expected)
            fail($sformatf("code %0d for %.6f V, expected %0d", dout, sampled, expected));
        if ({evt_hi, evt_lo} !== frame_cause)
            fail($sformatf("flags evt_hi %b evt_lo %b, expected %b %b", evt_hi, evt_lo, frame_cause[1],
                           frame_cause[0]));

        if (awake) begin
            frame_start_ns = at;
            frame_cause = band_side;
            sampled_in_frame = 1'b0;
            if (!dut.sample) fail("sampler not tracking at the start of a continued frame");
        end else begin
            frame_start_ns = -1.0;
        end
    end

    // EVERY FALLING EDGE
    logic valid_before = 1'b0;
    logic held_known = 1'b0;
    logic [11:0] held;

    always @(negedge clk) begin
        integer cycle;

        // A reduction XOR is x when any bit is; $isunknown of a concatenation misreports in this Icarus.
        if ((^{dout, valid, awake, evt_hi, evt_lo, dut.sample, dut.comp_en, dut.det_en, dut.bias_pd,
               dut.cdn_p, dut.cdn_n, dut.cup_p, dut.cup_n}) === 1'bx)
            fail("unknown output");
        if (valid && valid_before) fail("valid high for more than one cycle");
        valid_before = valid;
        if (dut.comp_en !== awake || dut.bias_pd !== !awake) fail("comp_en or bias_pd does not follow awake");

        if (!rst_n || !en) held_known = 1'b0;
        else if (valid) begin
            held = {dout, evt_hi, evt_lo};
            held_known = 1'b1;
        end else if (held_known && {dout, evt_hi, evt_lo} !== held)
            fail("dout or the event flags moved between codes");

        if (rst_n && en && frame_start_ns >= 0) begin
            cycle = $rtoi(($realtime - frame_start_ns) / PERIOD);
            if (dut.det_en !== (cycle >= 7))
                fail($sformatf("det_en %b at f%0d of a frame", dut.det_en, cycle));
        end
    end

    // ASLEEP
    integer enabled_edges = 0;

    always @(posedge clk) enabled_edges = rst_n && en ? enabled_edges + 1 : 0;

    always @(negedge clk)
        if (rst_n && en && enabled_edges >= 3 && !awake && !(dut.sample && dut.det_en))
            fail("asleep: sampler not tracking or detector stopped");

    // SCENARIO STEPS
    task automatic after_falling();
        @(negedge clk);
        #1;
    endtask

    task automatic after_rising();
        @(posedge clk);
        #1;
    endtask

    task automatic cycles(input integer count);
        repeat (count) after_rising();
    endtask

    task automatic expect_wake_at(input real due_ns, input string what);
        integer waited;
        waited = 0;
        while (!awake && waited < 40) begin
            after_rising();
            waited++;
        end
        if (!awake) fail($sformatf("%0s: no wake", what));
        else if (frame_start_ns != due_ns)
            fail($sformatf("%0s: woke at %0.0f ns, expected %0.0f", what, frame_start_ns, due_ns));
    endtask

    // Returns 2 ns after the edge that raised valid.
    task automatic wait_valid(input string what);
        integer waited;
        waited = 0;
        do begin
            after_rising();
            waited++;
        end while (!valid && waited < 40);
        if (!valid) fail($sformatf("%0s: no code", what));
        #1;
    endtask

    task automatic stay_asleep(input integer count, input string what);
        integer wakes_before;
        wakes_before = wakes;
        cycles(count);
        if (wakes != wakes_before || awake) fail($sformatf("%0s: woke without an event", what));
    endtask

    // The running frame's code, then the next frame's input
    task automatic continue_with(input integer code, input string what);
        wait_valid(what);
        if (!awake) fail($sformatf("%0s: asleep before the next frame", what));
        drive(centre(code));
        codes_expected++;
    endtask

    // One event-woken frame: the step 1 ns after a falling edge, back into the band once the sampler has opened,
    // so the macro sleeps again at the frame's end.
    task automatic event_frame(input integer code, input real wake_delay_ns, input string what);
        real step_ns;
        step_ns = $realtime;
        drive(centre(code));
        codes_expected++;
        expect_wake_at(step_ns + wake_delay_ns, what);
        #(7 * PERIOD);
        drive(0.0);
        wait_valid(what);
        if ($realtime - 2.0 - step_ns != wake_delay_ns + 16 * PERIOD)
            fail($sformatf("%0s: event to code %0.0f ns", what, $realtime - 2.0 - step_ns));
        if (awake) fail($sformatf("%0s: still awake with the input inside the band", what));
    endtask

    // SCENARIOS
    int range_codes [$] = '{1, 2, 127, 128, 255, 256, 257, 383, 509, 510, 511, 512, 513, 514, 640, 767, 768, 896,
                            1021, 1022, 1023};

    initial begin
        real step_ns;
        integer codes_before;

        #1200 rst_n = 1'b1;

        // Asleep inside the band
        stay_asleep(12, "asleep");
        after_falling();
        if (!dut.sample || !dut.det_en || dut.comp_en || !dut.bias_pd) fail("asleep: analog controls");

        // Wake on each side, then events as early after sleep as they can count
        event_frame(768, 749.0, "wake high");
        cycles(4);
        after_falling();
        event_frame(255, 749.0, "wake low");
        after_falling();
        event_frame(1000, 749.0, "second event after sleep");
        after_falling();
        event_frame(3, 749.0, "third event after sleep");

        // Out of the band at the ignored edge after entering sleep only
        cycles(3);
        after_falling();
        event_frame(600, 749.0, "frame before the ignored edge");
        drive(0.3);
        after_falling();
        drive(0.0);
        stay_asleep(10, "back inside after the ignored edge");

        // A step 1 ns after f15 meets the ignored edge first and wakes one edge later, 9.25 us to the code
        after_falling();
        step_ns = $realtime;
        drive(centre(450));
        codes_expected++;
        expect_wake_at(step_ns + 749.0, "frame before the late event");
        #(7 * PERIOD);
        drive(0.0);
        #(frame_start_ns + 15.5 * PERIOD + 1.0 - $realtime);
        step_ns = $realtime;
        drive(centre(128));
        codes_expected++;
        wait_valid("frame before the late event");
        if (awake) fail("frame before the late event: still awake");
        expect_wake_at(step_ns + 1249.0, "late event");
        #(7 * PERIOD);
        drive(0.0);
        wait_valid("late event");
        if ($realtime - 2.0 - step_ns != 1249.0 + 16 * PERIOD)
            fail($sformatf("late event: event to code %0.0f ns", $realtime - 2.0 - step_ns));

        // An input that stays outside the band keeps the macro converting
        cycles(3);
        after_falling();
        step_ns = $realtime;
        drive(centre(950));
        codes_expected++;
        expect_wake_at(step_ns + 749.0, "outside the band");
        continue_with(700, "outside the band");
        continue_with(1023, "outside the band");
        continue_with(20, "outside the band");
        continue_with(400, "outside the band");
        continue_with(515, "outside the band");
        wait_valid("back inside the band");
        if (awake) fail("back inside the band: still awake");

        // Continuous mode across the range
        cycles(3);
        after_falling();
        drive(centre(0));
        cont = 1'b1;
        codes_expected++;
        expect_wake_at($realtime + 249.0, "continuous");
        foreach (range_codes[index]) continue_with(range_codes[index], "continuous");
        wait_valid("continuous, last code");

        // en dropped mid-frame in continuous mode: the macro must be off, then start a whole frame
        #(9 * PERIOD + 100);
        codes_before = codes_seen;
        en = 1'b0;
        drive(centre(333));
        cycles(2);
        if (awake || dut.sample || dut.det_en || dut.comp_en || !dut.bias_pd || valid || dout !== 10'd0)
            fail("en low: macro not off");
        cycles(2);
        if (codes_seen != codes_before) fail("en low: code for the abandoned frame");
        #100 en = 1'b1;
        codes_expected += 2;
        expect_wake_at($realtime - 101.0 + 2 * PERIOD, "en back, continuous");
        wait_valid("en back, continuous");
        wait_valid("en back, continuous, second frame");

        // rst_n dropped mid-frame in continuous mode
        drive(centre(801));
        #(11 * PERIOD + 100);
        codes_before = codes_seen;
        rst_n = 1'b0;
        #1;
        if (awake || valid || dout !== 10'd0 || evt_hi || evt_lo || dut.sample) fail("rst_n low: outputs not reset");
        cycles(2);
        if (codes_seen != codes_before) fail("rst_n low: code for the abandoned frame");
        drive(centre(222));
        #100 rst_n = 1'b1;
        codes_expected++;
        expect_wake_at($realtime - 101.0 + 4 * PERIOD, "rst_n released, continuous");
        wait_valid("rst_n released");

        // Back to event-woken mode, then en dropped mid-frame with the input outside the band
        cont = 1'b0;
        drive(centre(514));
        codes_expected++;
        wait_valid("last continuous frame");
        if (awake) fail("event-woken again: still awake");
        cycles(3);
        after_falling();
        step_ns = $realtime;
        drive(centre(100));
        expect_wake_at(step_ns + 749.0, "wake before en drops");
        #(9 * PERIOD);
        codes_before = codes_seen;
        en = 1'b0;
        cycles(2);
        drive(0.0);
        cycles(2);
        #100 en = 1'b1;
        stay_asleep(10, "en back with the input inside the band");
        if (codes_seen != codes_before) fail("en dropped: code for the abandoned frame");
        after_falling();
        event_frame(850, 749.0, "wake after en came back");

        cycles(4);
        if (codes_seen != codes_expected)
            fail($sformatf("%0d codes, expected %0d", codes_seen, codes_expected));
        $display("fsm_bench: %0d codes checked, %0d wakes", codes_seen, wakes);
        $display("failures = %0d", failures);
        $finish;
    end

    initial begin
        repeat (CYCLES_MAX) @(posedge clk);
        fail($sformatf("still running after %0d cycles", CYCLES_MAX));
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
