`timescale 1ns / 1ps

module sar_logic_reset_tb;

  logic clk = 1'b0;
  logic rst_n = 1'bx;
  logic cal_en = 1'b0;
  logic a_outp = 1'bx, b_outp = 1'bx;
  logic [114:0] ctrl_a, ctrl_b;
  logic [9:0] dout;
  logic dout_valid;
  int seed = 11;

  sar_logic dut (
      .clk(clk), .rst_n(rst_n), .cal_en(cal_en),
      .a_outp(a_outp), .a_outn(~a_outp), .b_outp(b_outp), .b_outn(~b_outp),
      .ctrl_a(ctrl_a), .ctrl_b(ctrl_b), .dout(dout), .dout_valid(dout_valid)
  );

  // comparator outputs stay unknown until their first clock
  always @(posedge ctrl_a[114]) #2 a_outp = $random(seed);
  always @(posedge ctrl_b[114]) #2 b_outp = $random(seed);

  int unknown_outputs = 0;
  int samples = 0;

  task automatic sample();
    logic [240:0] outputs = {dout_valid, dout, ctrl_b, ctrl_a};
    samples++;
    for (int bit_index = 0; bit_index < 241; bit_index++)
      if ($isunknown(outputs[bit_index])) unknown_outputs++;
  endtask

  initial begin
    #3 rst_n = 1'b0;
    #1 sample();
    #20 rst_n = 1'b1;
    repeat (40 * 16) begin
      @(posedge clk) #1 sample();
      @(negedge clk) #1 sample();
    end
    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

  initial begin
    #24;
    forever #31.25 clk = ~clk;
  end

endmodule
