`timescale 1ns / 1ps

// Sequencer and its host for the macro run in ngspice's d_cosim. The host resets the sequencer, writes a
// checkerboard to one row, reads it back and grades the row, printing one line a read and one a record.
//
// d_cosim maps each vector most significant bit first, so the controls are packed here in reverse: the
// ngspice lists read in the analog top's port order,
//   [clk sa_q] [wl0 .. wl15 sela0 .. sela3 selb0 .. selb3 pre_b clamp we wd sae_go
//               c0 .. c5 dac_en reg_en byp_b bleed_en park slow_clock]
// slow_clock, last, is no port of the macro. It is high in a grade's settle and hold, where the macro deck
// slows its clock.
// Plusargs: +row +start +stop +step +hold +ramp as the sequencer's fields, +checkerboard=0 skips the
// write and read, +finish ends the simulation after the grade (for a run without ngspice).
module macro_host (
    input  logic [1:0]  in,
    output logic [28:0] array_controls,
    output logic [10:0] supply_controls,
    output logic        slow_clock
);

  localparam logic [2:0] CMD_WRITE     = 3'd1;
  localparam logic [2:0] CMD_READ      = 3'd2;
  localparam logic [2:0] CMD_GRADE_ROW = 3'd4;

  logic clk, sa_q;
  assign clk  = in[1];
  assign sa_q = in[0];

  // Host port
  logic       rst_n = 1'b0;
  logic [2:0] cmd = '0;
  logic       go = 1'b0;
  logic [7:0] addr = '0;
  logic       wdata = 1'b0;
  logic [5:0] start_code = '0;
  logic [5:0] stop_code = '0;
  logic [2:0] step = '0;
  logic [4:0] hold = '0;
  logic [2:0] ramp = '0;

  logic        busy, rdata, error;
  logic        rec_valid, rec_pu, rec_unstable;
  logic [7:0]  rec_addr;
  logic [5:0]  rec_code;
  logic [15:0] wl;
  logic [3:0]  sela, selb;
  logic        pre_b, clamp, we, wd, sae_go;
  logic [5:0]  code;
  logic        dac_en, reg_en, byp_b, bleed_en, park;

  sequencer sequencer (.*);

  // Controls in the analog top's order, first port on the most significant bit
  logic [15:0] wl_ascending;
  logic [3:0]  sela_ascending, selb_ascending;
  logic [5:0]  code_ascending;

  always_comb begin
    for (int index = 0; index < 16; index++) wl_ascending[15 - index] = wl[index];
    for (int index = 0; index < 4; index++) begin
      sela_ascending[3 - index] = sela[index];
      selb_ascending[3 - index] = selb[index];
    end
    for (int index = 0; index < 6; index++) code_ascending[5 - index] = code[index];
  end

  assign array_controls  = {wl_ascending, sela_ascending, selb_ascending, pre_b, clamp, we, wd, sae_go};
  assign supply_controls = {code_ascending, dac_en, reg_en, byp_b, bleed_en, park};

  // The sequencer's settle and hold are its HOLD phase, in which it gates its own clock.
  assign slow_clock = sequencer.waiting;

  // Records
  always @(posedge clk)
    if (rec_valid)
      $display("REC addr=0x%02h pu=%0d code=%0d unstable=%0d t=%0.0fns",
               rec_addr, rec_pu, rec_code, rec_unstable, $realtime);

  task automatic issue(input logic [2:0] command, input logic [7:0] address, input logic data);
    @(negedge clk);
    cmd   = command;
    addr  = address;
    wdata = data;
    go    = 1'b1;
    @(negedge clk);
    go = 1'b0;
    @(negedge clk);
    if (error)
      $display("ERROR cmd=%0d addr=0x%02h refused t=%0.0fns", command, address, $realtime);
    while (busy) @(negedge clk);
  endtask

  int row = 0, start = 63, stop = 0, sweep_step = 1, hold_exponent = 0, ramp_exponent = 0;
  int checkerboard = 1;
  // Supply edges, for the measurement windows of the macro deck
  always @(byp_b) $display("EDGE byp_b=%0d t=%0.0fns", byp_b, $realtime);
  always @(reg_en) $display("EDGE reg_en=%0d t=%0.0fns", reg_en, $realtime);
  // Sense-enable pulses, counted against the macro deck's sense amplifier
  always @(posedge sae_go) $display("SENSE t=%0.0fns", $realtime);
  always @(slow_clock) $display("EDGE slow_clock=%0d t=%0.0fns", slow_clock, $realtime);

  initial begin
    void'($value$plusargs("row=%d", row));
    void'($value$plusargs("start=%d", start));
    void'($value$plusargs("stop=%d", stop));
    void'($value$plusargs("step=%d", sweep_step));
    void'($value$plusargs("hold=%d", hold_exponent));
    void'($value$plusargs("ramp=%d", ramp_exponent));
    void'($value$plusargs("checkerboard=%d", checkerboard));
    $display("HOST START row=%0d start=%0d stop=%0d step=%0d hold=%0d ramp=%0d checkerboard=%0d",
             row, start, stop, sweep_step, hold_exponent, ramp_exponent, checkerboard);

    // Reset
    repeat (4) @(negedge clk);
    rst_n = 1'b1;
    repeat (4) @(negedge clk);

    // Checkerboard
    if (checkerboard != 0) begin
      for (int column = 0; column < 16; column++)
        issue(CMD_WRITE, {4'(row), 4'(column)}, 1'((row + column) % 2));
      for (int column = 0; column < 16; column++) begin
        issue(CMD_READ, {4'(row), 4'(column)}, 1'b0);
        $display("READ addr=0x%02h data=%0d t=%0.0fns", {4'(row), 4'(column)}, rdata, $realtime);
      end
    end

    // Grade
    start_code = 6'(start);
    stop_code  = 6'(stop);
    step       = 3'(sweep_step);
    hold       = 5'(hold_exponent);
    ramp       = 3'(ramp_exponent);
    issue(CMD_GRADE_ROW, {4'(row), 4'd0}, 1'b0);
    @(negedge clk);
    $display("HOST DONE t=%0.0fns", $realtime);
    if ($test$plusargs("finish")) $finish;
  end

endmodule
