// Controller with one input and one output vector per bracket, for ngspice's d_cosim.
`timescale 1ns / 1ps

module nemwakesar_ctrl_cosim (
    input  logic [6:0]  pins_in,     // {evt_lo, evt_hi, cmp, cont, en, rst_n, clk}
    output logic [31:0] pins_low,    // {cup_n[2:1], cup_p, cdn_n, cdn_p, det_en, comp_en, bias_pd, sample}
    output logic [19:0] pins_high    // {evt_lo_out, evt_hi_out, awake, valid, dout, cup_n[8:3]}
);

    // Ports stay at 32 bits or fewer: ngspice's Icarus shim hangs on a wider one.
    logic [51:0] pins_out;

    assign pins_low  = pins_out[31:0];
    assign pins_high = pins_out[51:32];

    nemwakesar_ctrl ctrl (
        .clk       (pins_in[0]),
        .rst_n     (pins_in[1]),
        .en        (pins_in[2]),
        .cont      (pins_in[3]),
        .cmp       (pins_in[4]),
        .evt_hi    (pins_in[5]),
        .evt_lo    (pins_in[6]),
        .sample    (pins_out[0]),
        .bias_pd   (pins_out[1]),
        .comp_en   (pins_out[2]),
        .det_en    (pins_out[3]),
        .cdn_p     (pins_out[12:4]),
        .cdn_n     (pins_out[21:13]),
        .cup_p     (pins_out[29:22]),
        .cup_n     (pins_out[37:30]),
        .dout      (pins_out[47:38]),
        .valid     (pins_out[48]),
        .awake     (pins_out[49]),
        .evt_hi_out(pins_out[50]),
        .evt_lo_out(pins_out[51])
    );

endmodule
