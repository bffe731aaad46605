// Lockstep comparison of the controller against a reference copy under seeded random inputs and resets.
`timescale 1ns / 1ps

module ctrl_lockstep;

    localparam real PERIOD = 500.0;

    int unsigned cycles = 200000;
    int unsigned seed = 1;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic en = 1'b0;
    logic cont = 1'b0;
    logic cmp = 1'b0;
    logic evt_hi = 1'b0;
    logic evt_lo = 1'b0;

    // DESIGN AND REFERENCE
    logic [51:0] pins, reference_pins;

    nemwakesar_ctrl dut (
        .clk, .rst_n, .en, .cont, .cmp, .evt_hi, .evt_lo,
        .sample(pins[0]), .bias_pd(pins[1]), .comp_en(pins[2]), .det_en(pins[3]), .cdn_p(pins[12:4]),
        .cdn_n(pins[21:13]), .cup_p(pins[29:22]), .cup_n(pins[37:30]), .dout(pins[47:38]), .valid(pins[48]),
        .awake(pins[49]), .evt_hi_out(pins[50]), .evt_lo_out(pins[51])
    );

    nemwakesar_ctrl_reference reference (
        .clk, .rst_n, .en, .cont, .cmp, .evt_hi, .evt_lo,
        .sample(reference_pins[0]), .bias_pd(reference_pins[1]), .comp_en(reference_pins[2]),
        .det_en(reference_pins[3]), .cdn_p(reference_pins[12:4]), .cdn_n(reference_pins[21:13]),
        .cup_p(reference_pins[29:22]), .cup_n(reference_pins[37:30]), .dout(reference_pins[47:38]),
        .valid(reference_pins[48]), .awake(reference_pins[49]), .evt_hi_out(reference_pins[50]),
        .evt_lo_out(reference_pins[51])
    );

    // COMPARISON
    int unsigned mismatches = 0;
    int unsigned checks = 0;
    int unsigned frames = 0;
    int unsigned resets = 0;
    int unsigned disables = 0;
    int unsigned wakes = 0;

    task automatic compare(string when);
        checks++;
        if (pins !== reference_pins) begin
            mismatches++;
            if (mismatches <= 10)
                $display("mismatch %s at %0.1f ns: %h against reference %h", when, $realtime, pins, reference_pins);
        end
    endtask

    always @(posedge reference_pins[48]) frames++;
    always @(posedge reference_pins[49]) wakes++;

    // RANDOM DRAWS
    function automatic bit chance(int unsigned one_in);
        return ($urandom % one_in) == 0;
    endfunction

    // A time in [low, high) ns on a 0.1 ns grid.
    function automatic real pick(real low, real high);
        return low + (high - low) * ($urandom % 1000) / 1000.0;
    endfunction

    // CLOCK
    always #(PERIOD / 2) clk = ~clk;

    // ASYNCHRONOUS RESET
    // rst_n moves at a random time of a cycle, but never within 2 ns of a clock edge, where the two copies
    // would race the synchroniser identically but the sample points could fall either side.
    always @(posedge clk) begin
        real when;
        if (rst_n ? chance(2000) : chance(3)) begin
            when = pick(2.0, PERIOD / 2 - 2.0);
            if (chance(2)) when += PERIOD / 2;
            #(when) rst_n = ~rst_n;
            if (!rst_n) resets++;
            #1 compare(rst_n ? "after rst_n rose" : "after rst_n fell");
        end
    end

    // HOST INPUTS
    // en and cont move within their input delay after the rising edge.
    always @(posedge clk) begin
        #1 compare("after the rising edge");
        #(pick(1.0, 98.0));
        if (en ? chance(1000) : chance(20)) begin
            en = ~en;
            if (!en) disables++;
        end
        if (chance(cont ? 60 : 400)) cont = ~cont;
        #1 compare("after a host input moved");
        #(PERIOD / 2 - 110.0);
        compare("before the falling edge");
    end

    // DECISIONS
    // The comparator and the detector decide within 200 ns of the falling edge. Events are rare asleep.
    always @(negedge clk) begin
        #1 compare("after the falling edge");
        #(pick(1.0, 198.0));
        cmp    = $urandom % 2;
        evt_hi = chance(reference_pins[49] === 1'b1 ? 3 : 40);
        evt_lo = chance(reference_pins[49] === 1'b1 ? 3 : 40);
        #1 compare("after the decisions moved");
        #(PERIOD / 2 - 210.0);
        compare("before the rising edge");
    end

    // SEQUENCE
    initial begin
        void'($value$plusargs("cycles=%d", cycles));
        void'($value$plusargs("seed=%d", seed));
        void'($urandom(seed));

        #(PERIOD / 4) rst_n = 1'b1;
        en = 1'b1;
        repeat (cycles) @(posedge clk);

        $display("cycles %0d, frames %0d, wakes %0d, resets %0d, disables %0d, checks %0d", cycles, frames, wakes,
                 resets, disables, checks);
        $display("mismatches = %0d", mismatches);
        $finish;
    end

endmodule
