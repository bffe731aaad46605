// Continuous conversion of a list of differential inputs, one frame each, through the model.
`timescale 1ns / 1ps

module convert_bench;

    localparam real PERIOD = 500.0;
    localparam int FRAME_CYCLES_MAX = 40;   // a frame is 16 cycles, the first one 21 with the reset

    real vcm = 0.6;

    `include "harness.svh"

    initial cont = 1'b1;

    // INPUT AND CODE FILES
    integer inputs;
    integer codes;
    integer frames = 0;
    integer cycles_waited = 0;

    task automatic apply_next(output bit done);
        real volts;
        if ($fscanf(inputs, "%f\n", volts) != 1) begin
            done = 1'b1;
            return;
        end
        done = 1'b0;
        inp = vcm + volts / 2.0;
        inn = vcm - volts / 2.0;
    endtask

    initial begin
        reg [8*256:1] path;
        bit done;

        void'($value$plusargs("vref=%f", vref));
        void'($value$plusargs("vcm=%f", vcm));
        th_hi = vcm + 0.01;
        th_lo = vcm - 0.01;
        if (!$value$plusargs("inputs=%s", path)) $fatal(1, "convert_bench: no +inputs file");
        inputs = $fopen(path, "r");
        if (inputs == 0) $fatal(1, "convert_bench: cannot open %0s", path);
        if (!$value$plusargs("codes=%s", path)) $fatal(1, "convert_bench: no +codes file");
        codes = $fopen(path, "w");
        if (codes == 0) $fatal(1, "convert_bench: cannot write %0s", path);

        apply_next(done);
        if (done) $fatal(1, "convert_bench: no inputs");
        #1200 rst_n = 1'b1;
    end

    // Frame k's input is applied 1 ns after the edge that ends frame k - 1, which is also frame k's r0.
    always @(posedge clk) begin
        bit done;
        cycles_waited++;
        if (cycles_waited > FRAME_CYCLES_MAX) $fatal(1, "convert_bench: no code after %0d cycles", cycles_waited);
        #1;
        if (valid) begin
            $fdisplay(codes, "%b", dout);
            frames++;
            cycles_waited = 0;
            apply_next(done);
            if (done) begin
                $fclose(codes);
                $finish;
            end
        end
    end

endmodule
