// Cold start of the whole model: reset, calibration and lock, with the model's assertions
`timescale 1ps / 1fs

module cold_start;
  logic rst_n, we, clk25;
  logic [2:0] addr;
  logic [7:0] wdata, rdata;
  int limit_us;
  realtime locked_at;

  hydrel_model model (.*);

  initial begin
    rst_n = 1'b0;
    we = 1'b0;
    addr = 3'd2;
    wdata = 8'd0;
    limit_us = 1000;
    void'($value$plusargs("limit_us=%d", limit_us));
    locked_at = 0;
    #200_000 rst_n = 1'b1;
  end

  // STATUS is on the bus the whole run: bit 0 lock, bit 3 cal_fail
  always @(posedge clk25) begin
    if (rst_n && rdata[0] && locked_at == 0) locked_at = $realtime;
    if (locked_at != 0 || (rst_n && rdata[3]) || $realtime > limit_us * 1.0e6) begin
      $display("cold_start: locked = %0d", locked_at != 0);
      $display("cold_start: cal_fail = %0d", rdata[3]);
      $display("cold_start: lock_us = %.3f", locked_at / 1.0e6);
      $display("cold_start: band = %0d", model.band);
      $display("cold_start: tpul = %0d", model.tpul);
      $finish;
    end
  end
endmodule
