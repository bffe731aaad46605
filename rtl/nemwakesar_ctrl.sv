// Conversion frame, SAR register and wake sequencing of the nemwakesar converter.
`timescale 1ns / 1ps

module nemwakesar_ctrl (
    input  logic       clk,
    input  logic       rst_n,       // asynchronous assert, synchronous release
    input  logic       en,
    input  logic       cont,
    input  logic       cmp,         // SAR comparator, valid from each falling edge
    input  logic       evt_hi,      // detector, valid from each falling edge
    input  logic       evt_lo,
    output logic       sample,      // sampler closed
    output logic       bias_pd,
    output logic       comp_en,
    output logic       det_en,
    output logic [8:0] cdn_p,       // 1 puts a dn group on vssa
    output logic [8:0] cdn_n,
    output logic [8:1] cup_p,       // 0 puts an up group on vref
    output logic [8:1] cup_n,
    output logic [9:0] dout,
    output logic       valid,
    output logic       awake,
    output logic       evt_hi_out,
    output logic       evt_lo_out
);

    logic gated_clk;

    // RESET SYNCHRONISER
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge gated_clk or negedge rst_n)
        if (!rst_n) reset_sync <= 2'b00;
        else        reset_sync <= {reset_sync[0], 1'b1};

    assign reset_n = reset_sync[1];

    // WAKE LOGIC
    logic       enabled;
    logic       armed;       // low for the first detector decision after the sampler closes
    logic [1:0] cause;       // detector flags that started the running frame
    logic [3:0] phase;
    logic       event_seen;
    logic       frame_end;

    assign event_seen = evt_hi | evt_lo;
    assign frame_end  = awake && phase == 4'd15;

    always_ff @(posedge gated_clk or negedge reset_n)
        if (!reset_n) begin
            enabled <= 1'b0;
            awake   <= 1'b0;
            armed   <= 1'b0;
        end else begin
            enabled <= en;
            if (!enabled) begin
                awake <= 1'b0;
                armed <= 1'b0;
            end else if (!awake) begin
                armed <= 1'b1;
                if (cont || (event_seen && armed))
                    awake <= 1'b1;
            end else if (frame_end) begin
                if (!(cont || event_seen)) begin
                    awake <= 1'b0;
                    armed <= 1'b0;
                end
            end
        end

    // CLOCK GATE
    // Every register sits behind the gate, which passes only the edges that can change one of them, so asleep
    // and without events the clock stops here. Extra edges are harmless: with awake low the frame registers hold
    // phase 0 and keep their values. armed left high while disabled needs no edge, because the edge that
    // re-enables clears it.
    logic gate_enable;

    assign gate_enable = !reset_n | (en ^ enabled) | awake | valid | (enabled & (!armed | cont | event_seen));

    // The detector's flags reach the enable late in the low phase. Synthesis takes the kit's integrated gate, so
    // that timing checks them against the rising edge rather than as time borrowed through a latch.
`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 clock_gate (.CLK(clk), .GATE(gate_enable), .GCLK(gated_clk));
`else
    logic gate_open;

    always_latch
        if (!clk) gate_open = gate_enable;

    assign gated_clk = clk & gate_open;
`endif

    // Disabling mid-frame must not leave the frame half done for the next wake.
    logic frame_reset_n;
    assign frame_reset_n = reset_n & enabled;

    // FRAME AND SAR REGISTERS
    // The dn controls are the SAR register: a decision of 1 sets cdn_p of its group, so bits 9 to 1 of the result
    // are cdn_p itself. Each up control is the inverse of the other side's dn control, so it needs no register.
    logic [3:0] group;

    assign group = 4'd14 - phase;       // phase 6 decides bit 9 and moves the weight-256 groups
    assign cup_p = ~cdn_n[8:1];
    assign cup_n = ~cdn_p[8:1];

    always_ff @(posedge gated_clk or negedge frame_reset_n)
        if (!frame_reset_n) begin
            cdn_p      <= 9'd0;
            cdn_n      <= 9'd0;
            dout       <= 10'd0;
            valid      <= 1'b0;
            evt_hi_out <= 1'b0;
            evt_lo_out <= 1'b0;
        end else begin
            valid <= 1'b0;
            if (phase >= 4'd6 && phase <= 4'd14) begin
                if (cmp) cdn_p[group] <= 1'b1;
                else     cdn_n[group] <= 1'b1;
            end else if (phase == 4'd15) begin
                dout       <= {cdn_p, cmp};
                valid      <= 1'b1;
                evt_hi_out <= cause[1];
                evt_lo_out <= cause[0];
                cdn_p      <= 9'd0;
                cdn_n      <= 9'd0;
            end
        end

    // FRAME COUNTER AND CAUSE
    // Neither needs a reset, which saves the leakier reset flops. Every edge without a running frame, the wake
    // edge and the edges of a reset included, returns phase to 0, and no port sees phase while awake or enabled
    // is low. cause is loaded at every wake before a frame can pass it on.
    // The gate stays open one edge past the frame for valid, so the counter is held at phase 0 there; every
    // frame, the first after sleep included, then tracks for six cycles.
    always_ff @(posedge gated_clk) begin
        phase <= awake && enabled ? phase + 4'd1 : 4'd0;
        if (enabled && !awake && (cont || (event_seen && armed)))
            cause <= {evt_hi & armed, evt_lo & armed};
        else if (enabled && frame_end)
            cause <= {evt_hi, evt_lo};
    end

    // ANALOG CONTROLS
    assign sample  = enabled && (!awake || phase < 4'd6);
    assign bias_pd = !awake;
    assign comp_en = awake;
    // The detector rests in its reset phase from r0 until the sampler has opened at r6. Its band capacitors swap
    // onto the input pins at every rising edge while it runs, and at r6 that charge would land in the sample.
    assign det_en  = enabled && !(awake && phase <= 4'd6);

endmodule
