// Pins, model and clock shared by the model's testbenches; PERIOD comes from the bench.

    real vref = 1.2;
    real inp;
    real inn;
    real th_hi;
    real th_lo;
    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic en = 1'b1;
    logic cont;
    logic [9:0] dout;
    logic valid;
    logic awake;
    logic evt_hi;
    logic evt_lo;

    nemwakesar_model dut (
        .vref(vref), .inp(inp), .inn(inn), .th_hi(th_hi), .th_lo(th_lo),
        .clk(clk), .rst_n(rst_n), .en(en), .cont(cont), .trim(5'd16),
        .dout(dout), .valid(valid), .awake(awake), .evt_hi(evt_hi), .evt_lo(evt_lo)
    );

    always #(PERIOD / 2) clk = ~clk;
