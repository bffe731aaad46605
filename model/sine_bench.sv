// Continuous conversion of a differential sine through the model, one code per frame.
`timescale 1ns / 1ps

module sine_bench;

    localparam real PERIOD = 500.0;
    localparam int FRAME_CYCLES_MAX = 40;   // a frame is 16 cycles, the first one 21 with the reset

    real vcm = 0.6;
    real amplitude;                         // differential peak
    real frequency_hz;
    real phase = 0.0;
    real step_ns;
    integer samples;

    `include "harness.svh"

    initial cont = 1'b1;

    // STIMULUS
    // The pins move as a staircase. To first order in step_ns / tau the tracking plate then lags the sine by
    // half a step more, which is the same delay at every pin voltage and so adds no distortion. The step divides
    // half a clock period and the steps sit half a step off the clock edges, so the sampler never opens on a pin
    // update.
    function automatic real sine_at(input real time_ns);
        return amplitude / 2.0 * $sin(2.0 * 3.14159265358979323846 * frequency_hz * time_ns * 1.0e-9 + phase);
    endfunction

    initial begin
        real volts;
        void'($value$plusargs("vref=%f", vref));
        void'($value$plusargs("vcm=%f", vcm));
        void'($value$plusargs("phase=%f", phase));
        if (!$value$plusargs("amplitude=%f", amplitude) || !$value$plusargs("frequency=%f", frequency_hz)
            || !$value$plusargs("step_ns=%f", step_ns) || !$value$plusargs("samples=%d", samples))
            $fatal(1, "sine_bench: +amplitude, +frequency, +step_ns and +samples are all needed");
        if (samples < 1 || !(step_ns > 0.0)) $fatal(1, "sine_bench: %0d samples, step of %g ns", samples, step_ns);
        th_hi = vcm + 0.01;
        th_lo = vcm - 0.01;
        inp = vcm;
        inn = vcm;

        #(step_ns / 2.0);
        forever begin
            volts = sine_at($realtime);
            inp = vcm + volts;
            inn = vcm - volts;
            #(step_ns);
        end
    end

    initial #1200 rst_n = 1'b1;

    // CODE FILE
    // Each line holds a code and the time at which its sampler opened.
    integer codes;
    integer frames = 0;
    integer cycles_waited = 0;
    real opened_ns = -1.0;

    initial begin
        reg [8*256:1] path;
        if (!$value$plusargs("codes=%s", path)) $fatal(1, "sine_bench: no +codes file");
        codes = $fopen(path, "w");
        if (codes == 0) $fatal(1, "sine_bench: cannot write %0s", path);
    end

    always @(negedge dut.sample) opened_ns = $realtime;

    always @(posedge clk) begin
        cycles_waited++;
        if (cycles_waited > FRAME_CYCLES_MAX) $fatal(1, "sine_bench: no code after %0d cycles", cycles_waited);
        #1;
        if (valid) begin
            $fdisplay(codes, "%b %.3f", dout, opened_ns);
            frames++;
            cycles_waited = 0;
            if (frames == samples) begin
                $fclose(codes);
                $finish;
            end
        end
    end

endmodule
