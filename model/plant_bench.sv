// Testbench for hydrel_plant with codes held from plusargs
`timescale 1ps / 1fs

module plant_bench;
  logic [3:0] band;
  logic [2:0] tpul, n0;
  logic [1:0] psel;
  logic pump_en, fll_on, dzac_en, preset, div_rst, pd;
  logic clk25, fb, com_q, com_i;
  int value, cycles;
  longint fb_edges, clk25_edges;

  hydrel_plant plant (.*);

  initial begin
    band = 4'd0;
    tpul = 3'd0;
    n0 = 3'd4;
    psel = 2'd1;
    pump_en = 1'b1;
    fll_on = 1'b1;
    dzac_en = 1'b1;
    preset = 1'b0;
    div_rst = 1'b0;
    pd = 1'b0;
    cycles = 100;
    if ($value$plusargs("band=%d", value)) band = value[3:0];
    if ($value$plusargs("tpul=%d", value)) tpul = value[2:0];
    if ($value$plusargs("n0=%d", value)) n0 = value[2:0];
    if ($value$plusargs("psel=%d", value)) psel = value[1:0];
    if ($value$plusargs("pump_en=%d", value)) pump_en = value[0];
    if ($value$plusargs("fll_on=%d", value)) fll_on = value[0];
    if ($value$plusargs("dzac_en=%d", value)) dzac_en = value[0];
    if ($value$plusargs("preset=%d", value)) preset = value[0];
    void'($value$plusargs("cycles=%d", cycles));

    // stop just before the reference edge of cycle `cycles`, which falls 1 ps later
    #(cycles * 10000.0);
    $display("bench: cycles = %0d", cycles);
    $display("bench: fb_edges = %0d", fb_edges);
    $display("bench: clk25_edges = %0d", clk25_edges);
    $finish;
  end

  initial begin
    fb_edges = 0;
    clk25_edges = 0;
  end

  always @(posedge fb) fb_edges <= fb_edges + 1;
  always @(posedge clk25) clk25_edges <= clk25_edges + 1;
endmodule
