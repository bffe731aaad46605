// Event-woken step from inside the band through the model, timed to the first valid code.
`timescale 1ns / 1ps

module wake_bench;

    localparam real PERIOD = 500.0;
    localparam int WAKE_CYCLES_MAX = 40;

    real vcm = 0.6;
    real step = 0.0;
    real band = 0.02;          // th_hi - th_lo
    real step_ns = 20001.0;

    `include "harness.svh"

    initial cont = 1'b0;

    // WAVEFORM
    integer waveform = 0;

    task automatic write_row();
        if (waveform != 0)
            $fdisplay(waveform, "%.3f,%.9f,%.9f,%.9f,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d,%0d", $realtime, inp - inn,
                      dut.top_p, dut.top_n, clk, dut.sample, dut.comp_en, dut.det_en, dut.cmp, awake, valid, dout,
                      evt_hi, evt_lo);
    endtask

    always @(clk) begin
        #2;
        write_row();
    end

    // STIMULUS
    initial begin
        reg [8*256:1] path;
        integer result;
        integer cycles;
        real valid_ns;

        void'($value$plusargs("vref=%f", vref));
        void'($value$plusargs("vcm=%f", vcm));
        void'($value$plusargs("step=%f", step));
        void'($value$plusargs("band=%f", band));
        void'($value$plusargs("step_ns=%f", step_ns));
        if (!$value$plusargs("result=%s", path)) $fatal(1, "wake_bench: no +result file");
        result = $fopen(path, "w");
        if (result == 0) $fatal(1, "wake_bench: cannot write %0s", path);
        if ($value$plusargs("waveform=%s", path)) begin
            waveform = $fopen(path, "w");
            if (waveform == 0) $fatal(1, "wake_bench: cannot write %0s", path);
            $fdisplay(waveform, "time_ns,differential,top_p,top_n,clk,sample,comp_en,det_en,cmp,awake,valid,dout,evt_hi,evt_lo");
        end

        inp = vcm;
        inn = vcm;
        th_hi = vcm + band / 2.0;
        th_lo = vcm - band / 2.0;
        #1200 rst_n = 1'b1;
        #(step_ns - $realtime);
        if (awake) $fatal(1, "wake_bench: awake before the step");
        inp = vcm + step / 2.0;
        inn = vcm - step / 2.0;
        write_row();

        cycles = 0;
        while (!valid) begin
            @(posedge clk);
            #1;
            cycles++;
            if (cycles > WAKE_CYCLES_MAX) $fatal(1, "wake_bench: no code %0d cycles after the step", cycles);
        end
        valid_ns = $realtime - 1.0;
        $fdisplay(result, "{\"step_ns\": %.3f, \"valid_ns\": %.3f, \"code\": \"%b\", \"evt_hi\": %0d, \"evt_lo\": %0d}",
                  step_ns, valid_ns, dout, evt_hi, evt_lo);
        $fclose(result);
        repeat (4) @(posedge clk);
        if (waveform != 0) $fclose(waveform);
        $finish;
    end

endmodule
