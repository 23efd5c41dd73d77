// Self-checking testbench for the trim, gate and mode drivers of volpin_ctrl.
`timescale 1ns / 1ps

module volpin_ctrl_tb;

  localparam int SETTLE_NS = 10;  // covers the unit delays of the kit's gate models

  logic [4:0] trim;
  logic       test_en;
  logic       curv_en;
  logic [4:0] en;
  logic       on;
  logic       on_n;
  logic       curv;
  logic       curv_n;

  int failures = 0;

  volpin_ctrl dut (
      .trim   (trim),
      .test_en(test_en),
      .curv_en(curv_en),
      .en     (en),
      .on     (on),
      .on_n   (on_n),
      .curv   (curv),
      .curv_n (curv_n)
  );

  // Icarus 13 takes $isunknown as true inside a condition, so the reduction
  // XOR, which is x for any x or z bit, stands in for it.
  task automatic check_known(input string step);
    if ((^{en, on, on_n, curv, curv_n}) === 1'bx) begin
      failures++;
      $display("FAIL %s: unknown or floating output en=%b on=%b on_n=%b curv=%b curv_n=%b", step, en, on,
               on_n, curv, curv_n);
    end
  endtask

  task automatic check_vector(input logic [6:0] vector);
    {curv_en, test_en, trim} = vector;
    #SETTLE_NS;
    check_known($sformatf("vector %0d", vector));
    if (en !== trim) begin
      failures++;
      $display("FAIL vector %0d: en=%b for trim=%b", vector, en, trim);
    end
    if (on !== test_en || on_n !== ~test_en) begin
      failures++;
      $display("FAIL vector %0d: on=%b on_n=%b for test_en=%b", vector, on, on_n, test_en);
    end
    if (curv !== curv_en || curv_n !== ~curv_en) begin
      failures++;
      $display("FAIL vector %0d: curv=%b curv_n=%b for curv_en=%b", vector, curv, curv_n, curv_en);
    end
  endtask

  initial begin
    // POWER-UP
    // The pins float until the host fuses and the tester drive them.
    trim    = 'z;
    test_en = 1'bz;
    curv_en = 1'bz;
    #SETTLE_NS;
    trim    = 5'b10000;
    test_en = 1'b0;
    curv_en = 1'b0;
    #SETTLE_NS;
    check_known("power-up");

    // EVERY INPUT VECTOR
    for (int vector = 0; vector < 128; vector++) check_vector(vector[6:0]);

    // BACK TO NORMAL USE
    check_vector({2'b00, 5'd16});

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
