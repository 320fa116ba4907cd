// Reset test of dll_ctrl in Icarus: no output may hold an X or Z bit once rst_n or ref_ok is low
`timescale 1ns / 1ps

module reset_test;

  logic       clk = 1'b0;
  logic       rst_n = 1'bx;
  logic       ref_ok = 1'bx;
  logic [7:0] tap_q = 8'bx;
  logic       under = 1'bx;
  logic       over = 1'bx;
  logic       reg_we = 1'b0;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'd0;

  `include "reset_checks.svh"

  always #20 clk = ~clk;

  task automatic read_every_register();
    for (int address = 0; address < 8; address++) begin
      @(negedge clk);
      reg_addr = address[2:0];
      #1 check_outputs();
    end
    reg_addr = 3'd0;
  endtask

  task automatic inputs_unknown();
    tap_q = 8'bx;
    under = 1'bx;
    over = 1'bx;
  endtask

  task automatic inputs_known();
    tap_q = 8'b1110_0000;
    under = 1'b0;
    over = 1'b1;
  endtask

  initial begin
    // rst_n asserted at power-up before the first clock edge, ref_ok unknown, samplers and
    // comparators not yet clocked
    #0.1 rst_n = 1'b0;
    #1 check_outputs();
    repeat (3) @(negedge clk) check_outputs();
    ref_ok = 1'b0;
    read_every_register();

    // rst_n released before ref_ok rises, with the sampler inputs still unknown for two more cycles
    rst_n = 1'b1;
    repeat (2) @(negedge clk) check_outputs();
    inputs_known();
    ref_ok = 1'b1;
    repeat (40) @(negedge clk) check_outputs();
    read_every_register();

    // ref_ok falls in the middle of a cycle with rst_n high and the inputs unknown again
    #7 ref_ok = 1'b0;
    inputs_unknown();
    #1 check_outputs();
    repeat (3) @(negedge clk) check_outputs();
    read_every_register();

    // the reference returns with a short drop of ref_ok, and software clears ref_lost
    inputs_known();
    ref_ok = 1'b1;
    @(negedge clk) check_outputs();
    #5 ref_ok = 1'b0;
    #2 ref_ok = 1'b1;
    #1 check_outputs();
    repeat (20) @(negedge clk) check_outputs();
    reg_addr = 3'd5;
    reg_wdata = 8'd1;
    reg_we = 1'b1;
    @(negedge clk) check_outputs();
    reg_we = 1'b0;
    reg_wdata = 8'd0;
    read_every_register();

    // rst_n falls in the middle of a cycle with the inputs unknown
    #7 rst_n = 1'b0;
    inputs_unknown();
    #1 check_outputs();
    repeat (3) @(negedge clk) check_outputs();
    read_every_register();

    $display("checks = %0d", checks);
    $display("unknown_outputs = %0d", $countones(unknown));
    $display("reset test done");
    $finish;
  end

endmodule
