// Real-number model of the nemwakesar macro around its own controller.
`timescale 1ns / 1ps

module nemwakesar_model (
    input  real        vref,
    input  real        inp,
    input  real        inn,
    input  real        th_hi,
    input  real        th_lo,
    input  logic       clk,
    input  logic       rst_n,
    input  logic       en,
    input  logic       cont,
    input  logic [4:0] trim,      // not modelled, offset_v is the residue at the trim code in use
    output logic [9:0] dout,
    output logic       valid,
    output logic       awake,
    output logic       evt_hi,
    output logic       evt_lo
);

    localparam int P = 0;
    localparam int N = 1;
    localparam real UNIT_F = 50e-15;
    localparam int TABLE_MAX = 256;

    // PARAMETERS
    real dn_f [0:1][0:8];         // dn half of each group, group 0 is the single 1-unit element
    real up_f [0:1][1:8];
    real termination_f [0:1];     // on vssa
    real parasitic_f [0:1];       // top plate to ground
    real total_f [0:1];           // every element and the termination
    real parasitic_gain [0:1];    // total_f / (total_f + parasitic_f)
    real plate_f [0:1];           // total_f + parasitic_f
    real offset_v;                // differential input at which the comparator flips
    real noise_v_rms;             // estimate from .noise
    real bias_ready_us;           // from awake rising
    real source_ohms;             // driving each pin
    real table_v [0:TABLE_MAX-1]; // sampler on-resistance against the pin voltage
    real table_ohms [0:1][0:TABLE_MAX-1];
    integer table_size;
    integer table_lines [0:2];    // sampler_v, sampler_p, sampler_n
    integer noise_seed;
    integer wake_seed;
    event parameters_loaded;

    // CONTROLLER
    logic       cmp;
    logic       evt_hi_raw;
    logic       evt_lo_raw;
    logic       sample;
    logic       bias_pd;
    logic       comp_en;
    logic       det_en;
    logic [8:0] cdn_p;
    logic [8:0] cdn_n;
    logic [8:1] cup_p;
    logic [8:1] cup_n;

    nemwakesar_ctrl ctrl (
        .clk       (clk),
        .rst_n     (rst_n),
        .en        (en),
        .cont      (cont),
        .cmp       (cmp),
        .evt_hi    (evt_hi_raw),
        .evt_lo    (evt_lo_raw),
        .sample    (sample),
        .bias_pd   (bias_pd),
        .comp_en   (comp_en),
        .det_en    (det_en),
        .cdn_p     (cdn_p),
        .cdn_n     (cdn_n),
        .cup_p     (cup_p),
        .cup_n     (cup_n),
        .dout      (dout),
        .valid     (valid),
        .awake     (awake),
        .evt_hi_out(evt_hi),
        .evt_lo_out(evt_lo)
    );

    // DEFAULTS AND PARAMETER FILE
    // Each line of the file is "name index value" (index 0 for a scalar), e.g. "dn_p 8 6.4e-12".
    task automatic set_parameter(input reg [8*24:1] name, input integer index, input real value);
        int column;
        case (name)
            "dn_p", "dn_n": begin
                if (index < 0 || index > 8) $fatal(1, "model: %0s index %0d outside 0..8", name, index);
                dn_f[name == "dn_p" ? P : N][index] = value;
            end
            "up_p", "up_n": begin
                if (index < 1 || index > 8) $fatal(1, "model: %0s index %0d outside 1..8", name, index);
                up_f[name == "up_p" ? P : N][index] = value;
            end
            "termination_p": termination_f[P] = value;
            "termination_n": termination_f[N] = value;
            "parasitic_p":   parasitic_f[P] = value;
            "parasitic_n":   parasitic_f[N] = value;
            "offset_v":      offset_v = value;
            "noise_v_rms":   noise_v_rms = value;
            "bias_ready_us": bias_ready_us = value;
            "source_ohms":   source_ohms = value;
            "sampler_v", "sampler_p", "sampler_n": begin
                column = name == "sampler_v" ? 0 : name == "sampler_p" ? 1 : 2;
                if (index != table_lines[column] || index >= TABLE_MAX)
                    $fatal(1, "model: %0s index %0d out of order or beyond %0d", name, index, TABLE_MAX - 1);
                if (column == 0) table_v[index] = value;
                else table_ohms[column - 1][index] = value;
                table_lines[column]++;
            end
            default: $fatal(1, "model: unknown parameter %0s", name);
        endcase
    endtask

    task automatic read_parameters(input reg [8*256:1] path);
        integer file;
        integer count;
        integer index;
        reg [8*24:1] name;
        real value;

        file = $fopen(path, "r");
        if (file == 0) $fatal(1, "model: cannot open %0s", path);
        while (!$feof(file)) begin
            count = $fscanf(file, "%s %d %f\n", name, index, value);
            if (count != 3) $fatal(1, "model: unreadable line in %0s", path);
            set_parameter(name, index, value);
        end
        $fclose(file);
    endtask

    function automatic real array_f(input int side);
        real total;
        total = termination_f[side] + dn_f[side][0];
        for (int group = 1; group <= 8; group++) total += dn_f[side][group] + up_f[side][group];
        return total;
    endfunction

    initial begin
        reg [8*256:1] path;
        integer seed;

        for (int side = P; side <= N; side++) begin
            dn_f[side][0] = UNIT_F;
            for (int group = 1; group <= 8; group++) begin
                dn_f[side][group] = UNIT_F * (1 << (group - 1));
                up_f[side][group] = UNIT_F * (1 << (group - 1));
            end
            parasitic_f[side] = 0.8 * UNIT_F;
            termination_f[side] = UNIT_F - parasitic_f[side];
        end
        offset_v = 0.0;
        noise_v_rms = 0.0;
        bias_ready_us = 1.0;
        source_ohms = 0.0;
        table_v[0] = 0.0;
        table_ohms[P][0] = 0.0;
        table_ohms[N][0] = 0.0;
        table_size = 1;
        for (int column = 0; column < 3; column++) table_lines[column] = 0;
        if ($value$plusargs("parameters=%s", path)) read_parameters(path);

        if (table_lines[0] != 0 || table_lines[1] != 0 || table_lines[2] != 0) begin
            if (table_lines[0] < 2 || table_lines[1] != table_lines[0] || table_lines[2] != table_lines[0])
                $fatal(1, "model: sampler tables of %0d, %0d and %0d entries", table_lines[0], table_lines[1],
                       table_lines[2]);
            table_size = table_lines[0];
        end
        for (int index = 0; index < table_size; index++) begin
            if (index > 0 && !(table_v[index] > table_v[index - 1]))
                $fatal(1, "model: sampler volts not increasing at entry %0d", index);
            if (!(table_ohms[P][index] >= 0.0) || !(table_ohms[N][index] >= 0.0))
                $fatal(1, "model: negative on-resistance at entry %0d", index);
        end
        if (!(source_ohms >= 0.0)) $fatal(1, "model: negative source resistance");

        for (int side = P; side <= N; side++)
            if (!(array_f(side) > 0.0) || parasitic_f[side] < 0.0)
                $fatal(1, "model: side %0d has no usable array (%g F, parasitic %g F)", side, array_f(side),
                       parasitic_f[side]);
        if (noise_v_rms < 0.0 || bias_ready_us < 0.0) $fatal(1, "model: negative noise or bias delay");

        seed = 1;
        void'($value$plusargs("seed=%d", seed));
        noise_seed = seed;
        wake_seed = seed + 7919;

        for (int side = P; side <= N; side++) begin
            total_f[side] = array_f(side);
            parasitic_gain[side] = total_f[side] / (total_f[side] + parasitic_f[side]);
            plate_f[side] = total_f[side] + parasitic_f[side];
        end
        -> parameters_loaded;
    end

    // CAPACITOR DAC
    // A bottom plate sits on vref while its driver input is 0, on vssa while it is 1. The sum is written out
    // because a loop here triples the run time in Icarus.
    function automatic real bottom_charge(input int side, input logic [8:0] cdn, input logic [8:1] cup,
                                          input real reference);
        return reference * ((cdn[0] ? 0.0 : dn_f[side][0])
                            + (cdn[1] ? 0.0 : dn_f[side][1]) + (cup[1] ? 0.0 : up_f[side][1])
                            + (cdn[2] ? 0.0 : dn_f[side][2]) + (cup[2] ? 0.0 : up_f[side][2])
                            + (cdn[3] ? 0.0 : dn_f[side][3]) + (cup[3] ? 0.0 : up_f[side][3])
                            + (cdn[4] ? 0.0 : dn_f[side][4]) + (cup[4] ? 0.0 : up_f[side][4])
                            + (cdn[5] ? 0.0 : dn_f[side][5]) + (cup[5] ? 0.0 : up_f[side][5])
                            + (cdn[6] ? 0.0 : dn_f[side][6]) + (cup[6] ? 0.0 : up_f[side][6])
                            + (cdn[7] ? 0.0 : dn_f[side][7]) + (cup[7] ? 0.0 : up_f[side][7])
                            + (cdn[8] ? 0.0 : dn_f[side][8]) + (cup[8] ? 0.0 : up_f[side][8]));
    endfunction

    real held_p;
    real held_n;
    real held_charge_p;
    real held_charge_n;
    real top_p;
    real top_n;

    initial begin
        held_p = 0.0;
        held_n = 0.0;
        held_charge_p = 0.0;
        held_charge_n = 0.0;
    end

    // ON-RESISTANCE
    // Linear between entries and held at the end values outside the table. The search starts from the entry last
    // found on that side, because the pin moves little between updates.
    integer entry [0:1];

    initial begin
        entry[P] = 0;
        entry[N] = 0;
    end

    function automatic real on_resistance(input int side, input real volts);
        integer low;
        if (volts <= table_v[0]) return table_ohms[side][0];
        if (volts >= table_v[table_size - 1]) return table_ohms[side][table_size - 1];
        low = entry[side];
        while (table_v[low] > volts) low--;
        while (table_v[low + 1] <= volts) low++;
        entry[side] = low;
        return table_ohms[side][low] + (volts - table_v[low]) / (table_v[low + 1] - table_v[low])
                                       * (table_ohms[side][low + 1] - table_ohms[side][low]);
    endfunction

    // TRACKING
    // Each plate is a first-order RC onto its pin, through the source and the sampler. The pin is taken as
    // constant since the last update, which is exact for a staircase, and tau comes from the on-resistance at that
    // voltage. A zero tau is the ideal switch, whose plate is the pin itself.
    logic tracking;
    real pin_p;                   // pins at the last update
    real pin_n;
    real tracked_ns;

    initial tracking = 1'b0;

    function automatic real settle(input int side, input real plate, input real pin_before, input real pin_now,
                                   input real elapsed_ns);
        real tau_ns;
        tau_ns = (source_ohms + on_resistance(side, pin_before)) * plate_f[side] * 1.0e9;
        if (!(tau_ns > 0.0)) return pin_now;
        return pin_before + (plate - pin_before) * $exp(-elapsed_ns / tau_ns);
    endfunction

    task automatic track();
        real elapsed_ns;
        elapsed_ns = $realtime - tracked_ns;
        top_p = settle(P, top_p, pin_p, inp, elapsed_ns);
        top_n = settle(N, top_n, pin_n, inn, elapsed_ns);
        pin_p = inp;
        pin_n = inn;
        tracked_ns = $realtime;
    endtask

    // The bottom plates return to their tracking levels at the edge that closes the sampler, so each top plate
    // starts from the value it held.
    always @(posedge sample) begin
        top_p = held_p;
        top_n = held_n;
        pin_p = inp;
        pin_n = inn;
        tracked_ns = $realtime;
        track();
        tracking = 1'b1;
    end

    // Clock edges update the plates too, so that a waveform shows them between pin changes.
    always @(inp, inn, clk)
        if (sample && tracking) track();

    // HOLD
    // The held plate moves by the bottom plates' change of charge over the whole array, which the parasitic
    // attenuates.
    always @(sample, vref, cdn_p, cup_p, cdn_n, cup_n, parameters_loaded)
        if (sample) begin
            held_charge_p = bottom_charge(P, cdn_p, cup_p, vref);
            held_charge_n = bottom_charge(N, cdn_n, cup_n, vref);
        end else begin
            if (tracking) begin
                track();
                held_p = top_p;
                held_n = top_n;
                tracking = 1'b0;
            end
            top_p = held_p + parasitic_gain[P] * (bottom_charge(P, cdn_p, cup_p, vref) - held_charge_p) / total_f[P];
            top_n = held_n + parasitic_gain[N] * (bottom_charge(N, cdn_n, cup_n, vref) - held_charge_n) / total_f[N];
        end

    // COMPARATOR
    real bias_on_ns;
    real noise_v;

    initial begin
        bias_on_ns = 0.0;
        cmp = 1'b0;
    end

    always @(negedge bias_pd) bias_on_ns = $realtime;

    // Until the bias is ready the preamp gives nothing to trust, so the latch decides a seeded random bit.
    always @(negedge clk)
        if (comp_en) begin
            noise_v = noise_v_rms * $dist_normal(noise_seed, 0, 1000000) / 1.0e6;
            if ($realtime - bias_on_ns < bias_ready_us * 1000.0) cmp <= $random(wake_seed) & 1;
            else cmp <= top_p - top_n - offset_v + noise_v > 0.0;
        end

    // DETECTOR
    // Ideal trip points: the band is abs(inp - inn) < th_hi - th_lo. Both flags hold while det_en is low.
    initial begin
        evt_hi_raw = 1'b0;
        evt_lo_raw = 1'b0;
    end

    always @(negedge clk)
        if (det_en) begin
            evt_hi_raw <= inp - inn > th_hi - th_lo;
            evt_lo_raw <= inp - inn < th_lo - th_hi;
        end

endmodule
