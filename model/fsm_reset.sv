// Reset test of the controller from an unknown state, counting outputs that are unknown or wrong.
`timescale 1ns / 1ps

module fsm_reset;

    localparam real PERIOD = 500.0;
    localparam int  OUTPUTS = 13;

    logic       clk = 1'b0;
    logic       rst_n = 1'b1;
    logic       en = 1'b1;
    logic       cont = 1'b0;
    logic       cmp = 1'b0;
    logic       evt_hi = 1'b0;
    logic       evt_lo = 1'b0;
    logic       sample, bias_pd, comp_en, det_en;
    logic [8:0] cdn_p, cdn_n;
    logic [8:1] cup_p, cup_n;
    logic [9:0] dout;
    logic       valid, awake, evt_hi_out, evt_lo_out;

    nemwakesar_ctrl dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // SEEDED COMPARATOR DECISIONS
    logic [15:0] lfsr = 16'hace1;

    always @(negedge clk) begin
        lfsr <= {lfsr[14:0], lfsr[15] ^ lfsr[13] ^ lfsr[12] ^ lfsr[10]};
        cmp  <= lfsr[0];
    end

    // OUTPUT TABLE
    string      names [OUTPUTS] = '{"sample", "bias_pd", "comp_en", "det_en", "cdn_p", "cdn_n", "cup_p", "cup_n",
                                    "dout", "valid", "awake", "evt_hi_out", "evt_lo_out"};
    int         widths [OUTPUTS] = '{1, 1, 1, 1, 9, 9, 8, 8, 10, 1, 1, 1, 1};
    logic [9:0] reset_values [OUTPUTS] = '{10'd0, 10'd1, 10'd0, 10'd0, 10'd0, 10'd0, 10'hff, 10'hff,
                                           10'd0, 10'd0, 10'd0, 10'd0, 10'd0};
    bit         flagged [OUTPUTS];
    int         flagged_count = 0;
    int         valid_pulses = 0;

    always @(posedge valid) valid_pulses++;

    function automatic logic [9:0] output_value(int index);
        case (index)
            0:  return {9'd0, sample};
            1:  return {9'd0, bias_pd};
            2:  return {9'd0, comp_en};
            3:  return {9'd0, det_en};
            4:  return {1'b0, cdn_p};
            5:  return {1'b0, cdn_n};
            6:  return {2'b0, cup_p};
            7:  return {2'b0, cup_n};
            8:  return dout;
            9:  return {9'd0, valid};
            10: return {9'd0, awake};
            11: return {9'd0, evt_hi_out};
            default: return {9'd0, evt_lo_out};
        endcase
    endfunction

    function automatic bit unknown(logic [9:0] value, int width);
        for (int bit_index = 0; bit_index < width; bit_index++)
            if (value[bit_index] !== 1'b0 && value[bit_index] !== 1'b1) return 1'b1;
        return 1'b0;
    endfunction

    function automatic string bits(logic [9:0] value, int width);
        string text = "";
        for (int bit_index = width - 1; bit_index >= 0; bit_index--)
            text = {text, $sformatf("%b", value[bit_index])};
        return text;
    endfunction

    // Each output is reported and counted once, at its first failure.
    task automatic flag(int index, string message);
        if (!flagged[index]) begin
            flagged[index] = 1'b1;
            flagged_count++;
            $display("%s %s at %0.1f ns", names[index], message, $realtime);
        end
    endtask

    // expected = 1 compares with the reset values, 2 with the values of a sleeping controller
    task automatic check(string when, int expected);
        logic [9:0] value, wanted;
        for (int index = 0; index < OUTPUTS; index++) begin
            value  = output_value(index);
            wanted = reset_values[index];
            if (expected == 2 && (index == 0 || index == 3)) wanted = 10'd1;
            if (unknown(value, widths[index]))
                flag(index, $sformatf("unknown (%s) %s", bits(value, widths[index]), when));
            else if (expected != 0 && value !== wanted)
                flag(index, $sformatf("is %s, expected %s %s", bits(value, widths[index]),
                                      bits(wanted, widths[index]), when));
        end
    endtask

    task automatic check_edges(int cycles, string when, int expected);
        repeat (2 * cycles) begin
            @(clk);
            #1 check(when, expected);
        end
    endtask

    // SEQUENCE
    initial begin
        // Run from the unknown power-up state, which the bench must actually see.
        repeat (4) @(posedge clk);
        #120;
        if (!unknown(dout, 10) || !unknown({9'd0, awake}, 1))
            $fatal(1, "the controller did not start from an unknown state");

        // Asynchronous assertion while the clock is high, with the gate latch still unknown.
        rst_n = 1'b0;
        #1 check("1 ns after rst_n fell, clock high", 1);
        check_edges(4, "while rst_n is low", 1);

        // Release mid-cycle. The synchroniser lets go at the second rising edge and outputs move from the third.
        @(negedge clk);
        #130 rst_n = 1'b1;
        repeat (2) @(posedge clk);
        #1 check("at the second rising edge after release", 1);
        repeat (2) @(posedge clk);
        #1 check("asleep, four rising edges after release", 2);
        check_edges(6, "asleep", 2);

        // Continuous mode, then assertion in the middle of a frame while the clock is low.
        @(negedge clk) cont = 1'b1;
        repeat (10) @(posedge clk);
        if (awake !== 1'b1) $fatal(1, "the controller did not wake in continuous mode");
        @(negedge clk);
        #90 rst_n = 1'b0;
        #1 check("1 ns after rst_n fell mid-frame, clock low", 1);
        check_edges(3, "while rst_n is low", 1);

        // Release again and convert two whole frames.
        @(negedge clk);
        #170 rst_n = 1'b1;
        valid_pulses = 0;
        check_edges(36, "converting after release", 0);
        if (valid_pulses != 2) $fatal(1, "%0d frames ended after the second release, expected 2", valid_pulses);

        $display("unknown_outputs = %0d", flagged_count);
        $finish;
    end

endmodule
