// Reset test of hydrel_ctrl: unknown inputs in reset, then every output and register read after it
`timescale 1ns/1ps

module reset_test;

  logic       clk25 = 1'b0, rst_n, fb, com_q, com_i, we;
  logic [2:0] addr;
  logic [7:0] wdata;
  wire  [7:0] rdata;
  wire  [3:0] band;
  wire  [2:0] tpul, n0;
  wire        pump_en, fll_on, dzac_en, preset, div_rst, pd;
  wire  [1:0] psel;

  hydrel_ctrl dut (.*);

  always #20 clk25 = ~clk25;

  // fb near 100 MHz with a drifting phase, once the inputs turn known
  logic inputs_known = 1'b0;
  int   seed = 7;

  initial forever begin
    #(4.7 + ($urandom(seed) % 100) / 100.0);
    if (inputs_known) fb = ~fb;
  end

  always @(posedge clk25)
    if (inputs_known) begin
      com_q <= $urandom(seed) % 2;
      com_i <= $urandom(seed) % 2;
    end

  // Output bits: 18 port bits, then rdata at each of the eight addresses. A bit counts once
  // however often it is seen unknown.
  localparam int PORT_BITS = 18;
  bit [PORT_BITS + 64 - 1:0] seen_unknown;
  int checks = 0;

  task automatic check_ports(string when);
    logic [PORT_BITS - 1:0] ports;
    ports = {band, tpul, pump_en, fll_on, dzac_en, n0, preset, psel, div_rst, pd};
    checks++;
    for (int i = 0; i < PORT_BITS; i++)
      if (ports[i] === 1'bx || ports[i] === 1'bz) begin
        if (!seen_unknown[i]) $display("unknown output bit %0d %s: %b", i, when, ports);
        seen_unknown[i] = 1'b1;
      end
  endtask

  task automatic check_rdata(int address, string when);
    checks++;
    for (int i = 0; i < 8; i++)
      if (rdata[i] === 1'bx || rdata[i] === 1'bz) begin
        if (!seen_unknown[PORT_BITS + 8 * address + i])
          $display("unknown rdata bit %0d at address %0d %s: %b", i, address, when, rdata);
        seen_unknown[PORT_BITS + 8 * address + i] = 1'b1;
      end
  endtask

  initial begin
    int unknown;

    // reset with every input unknown, clock running
    rst_n = 1'b0;
    fb    = 1'bx;
    com_q = 1'bx;
    com_i = 1'bx;
    addr  = 'x;
    wdata = 'x;
    we    = 1'bx;
    #1;
    check_ports("at reset");
    check_rdata(0, "at reset");
    repeat (4) @(negedge clk25) check_ports("in reset, inputs unknown");

    // still in reset, inputs random
    fb           = 1'b0;
    inputs_known = 1'b1;
    repeat (4) begin
      @(negedge clk25);
      addr  = $urandom(seed);
      wdata = $urandom(seed);
      we    = $urandom(seed);
      check_ports("in reset, inputs random");
    end

    // release between clock edges, bus idle
    we    = 1'b0;
    wdata = $urandom(seed);
    addr  = 3'd0;
    #7 rst_n = 1'b1;

    // every address twice, every output every cycle
    for (int pass = 0; pass < 2; pass++)
      for (int address = 0; address < 8; address++) begin
        @(negedge clk25);
        addr = 3'(address);
        check_ports("after reset");
        @(negedge clk25);
        check_ports("after reset");
        check_rdata(address, "after reset");
      end
    repeat (16) @(negedge clk25) check_ports("after reset");

    unknown = 0;
    foreach (seen_unknown[i]) unknown += seen_unknown[i];
    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
