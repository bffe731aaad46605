// Drives the routed controller in one mode and records its switching activity over whole frames.
`timescale 1ns / 1ps

module activity;

    localparam real PERIOD = 500.0;
    localparam int  FRAME = 16;
    localparam int  SETTLE_FRAMES = 4;
    localparam int  RECORD_FRAMES = 16;

    logic       clk = 1'b0;
    logic       rst_n = 1'b0;
    logic       en = 1'b1;
    logic       cont = 1'b0;
    logic       cmp = 1'b0;
    logic       evt_hi = 1'b0;
    logic       evt_lo = 1'b0;
    wire        sample, bias_pd, comp_en, det_en;
    wire  [8:0] cdn_p, cdn_n;
    wire  [8:1] cup_p, cup_n;
    wire  [9:0] dout;
    wire        valid, awake, evt_hi_out, evt_lo_out;

    nemwakesar_ctrl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // SEEDED COMPARATOR DECISIONS
    logic [15:0] lfsr = 16'hace1;

    always @(negedge clk) begin
        lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        if (cont) cmp <= lfsr[0];
    end

    // FRAME COUNT
    int valid_pulses = 0;
    int awake_cycles = 0;

    always @(posedge clk) begin
        if (valid === 1'b1) valid_pulses++;
        if (awake === 1'b1) awake_cycles++;
    end

    // SEQUENCE
    string vcd;
    int    continuous;

    initial begin
        if (!$value$plusargs("vcd=%s", vcd) || !$value$plusargs("cont=%d", continuous))
            $fatal(1, "give +vcd=FILE and +cont=0 or +cont=1");
        cont = continuous[0];

        #(2 * PERIOD + 130) rst_n = 1'b1;
        repeat (SETTLE_FRAMES * FRAME) @(posedge clk);

        // The record starts mid-cycle so that no clock edge falls on its first instant.
        #(PERIOD / 5);
        valid_pulses = 0;
        awake_cycles = 0;
        $dumpfile(vcd);
        // Two levels reach the cells' pins, which are what read_vcd annotates.
        $dumpvars(2, dut);
        #(RECORD_FRAMES * FRAME * PERIOD);
        $dumpflush;

        // An x or z on any output makes the parity x. Icarus 13 takes $isunknown of a concatenation as true.
        if ((^{sample, bias_pd, comp_en, det_en, cdn_p, cdn_n, cup_p, cup_n, dout, valid, awake, evt_hi_out,
               evt_lo_out}) === 1'bx)
            $fatal(1, "unknown outputs at the end of the record");
        if (cont && (valid_pulses != RECORD_FRAMES || awake_cycles != RECORD_FRAMES * FRAME))
            $fatal(1, "active: %0d frames and %0d awake cycles in %0d frames", valid_pulses, awake_cycles,
                   RECORD_FRAMES);
        if (!cont && (valid_pulses != 0 || awake_cycles != 0))
            $fatal(1, "asleep: %0d frames and %0d awake cycles", valid_pulses, awake_cycles);
        $display("recorded %0d frames, %0d valid pulses, %0d awake cycles", RECORD_FRAMES, valid_pulses, awake_cycles);
        $finish;
    end

endmodule
