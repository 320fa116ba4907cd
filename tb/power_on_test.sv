// Power-on reset test of dll_ctrl in Icarus, as the top level produces it: refdet holds ref_ok low
// from time zero until the first clk_div edge, and clk_div does not run before the reference
// arrives, so rst_n falls with ref_ok already low and no clock. No output may hold an X or Z bit
// during reset or after it.
`timescale 1ns / 1ps

module power_on_test;

  logic       clk = 1'b0;
  logic       running = 1'b0;
  logic       rst_n = 1'b1;
  logic       ref_ok = 1'b0;
  logic [7:0] tap_q = 8'bx;
  logic       under = 1'bx;
  logic       over = 1'bx;
  logic       reg_we = 1'b0;
  logic [2:0] reg_addr = 3'd0;
  logic [7:0] reg_wdata = 8'd0;

  `include "reset_checks.svh"

  // clk_div stays low until the reference starts
  always begin
    #20;
    if (running) clk = ~clk;
  end

  // the read port is combinational, so it is read without a clock
  task automatic read_every_register();
    for (int address = 0; address < 8; address++) begin
      reg_addr = address[2:0];
      #1 check_outputs();
    end
    reg_addr = 3'd0;
  endtask

  initial begin
    // rst_n falls at 1 ns with ref_ok low since time zero and clk_div stopped
    #1 rst_n = 1'b0;
    #1 check_outputs();
    read_every_register();
    #80 check_outputs();

    // rst_n released with the reference still absent
    #19 rst_n = 1'b1;
    #1 check_outputs();
    read_every_register();

    // the reference starts: clk_div runs, refdet raises ref_ok after its first edge, and the
    // samplers and comparators give known levels two cycles later
    #10 running = 1'b1;
    @(posedge clk) #2 ref_ok = 1'b1;
    #1 check_outputs();
    repeat (2) @(negedge clk) check_outputs();
    tap_q = 8'b1110_0000;
    under = 1'b0;
    over = 1'b1;
    repeat (40) @(negedge clk) check_outputs();
    read_every_register();

    $display("checks = %0d", checks);
    $display("unknown = %b", unknown);
    $display("unknown_outputs = %0d", $countones(unknown));
    $display("power-on test done");
    $finish;
  end

endmodule
