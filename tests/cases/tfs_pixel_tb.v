// Three frames of the tfs_pixel model in the order of the handshake bench.
`timescale 1ns / 1ps

module tfs_pixel_tb;
  parameter real RESET_NS = 1000.0;
  parameter real HOLD_NS = 1000.0;
  parameter real ACKNOWLEDGE_NS = 1.0;   // power_off bench
  parameter real ACKNOWLEDGE_HIGH_NS = 200.0;
  parameter real RESTORE_NS = 7.0;       // column buffer of benches/aer.cir
  parameter real WINDOW_FC = 200.0;      // sweep bench window

  reg RST = 1'b0;
  reg ROWACK = 1'b0;
  wire RSTB = !RST;
  wire ROWACKB = !ROWACK;
  supply1 VDD;
  supply0 VSS;
  tri1 ROWREQB;
  wire COLREQB;

  tfs_pixel pixel (VDD, VSS, RST, RSTB, ROWACK, ROWACKB, ROWREQB, COLREQB);

  // ROW AER
  // Requests during RST are dropped. One request a frame is answered, and ROWACK falls once it has
  // been high for 200 ns and the column is restored.
  reg granted = 1'b0;

  always @(posedge RST) granted = 1'b0;

  always @(ROWREQB or RST)
    if (!RST && ROWREQB === 1'b0 && !granted) begin
      granted = 1'b1;
      #(ACKNOWLEDGE_NS) ROWACK = 1'b1;
      #(ACKNOWLEDGE_HIGH_NS) wait (COLREQB === 1'b1) ROWACK = 1'b0;
    end

  // COLUMN BUFFER
  // The column line keeps its level on its 200 fF once the pixel lets go, so a weak keeper follows
  // the line. The buffer's pull-up restores it, and the pixel's strong pull-down overrides it.
  reg column_level = 1'b1;
  reg restore = 1'b0;

  assign (weak0, weak1) COLREQB = column_level;
  assign (pull1, highz0) COLREQB = restore;

  // The keeper must follow the line before the pull-up lets go, so one block does both.
  always @(COLREQB)
    if (COLREQB === 1'b0 || COLREQB === 1'b1) begin
      column_level = COLREQB;
      if (COLREQB) restore = 1'b0;
    end

  always @(negedge COLREQB) #(RESTORE_NS) restore = 1'b1;

  // EVENT TIMES
  // Each holds the time of its first event in the frame, or -1 until it comes.
  reg [8*6:1] frame_name;
  real reset_fall, reset_request, spike, second_request, acknowledge, row_release, column, restored,
       second_column, powered_off, powered_on;

  always @(negedge ROWREQB)
    if (RST) begin
      if (reset_request < 0) reset_request = $realtime;
    end
    else if (spike < 0) spike = $realtime;
    else if (second_request < 0) second_request = $realtime;

  always @(posedge ROWREQB) if (!RST && spike >= 0 && row_release < 0) row_release = $realtime;
  always @(posedge ROWACK) if (acknowledge < 0) acknowledge = $realtime;

  always @(negedge COLREQB)
    if (column < 0) column = $realtime;
    else if (second_column < 0) second_column = $realtime;

  always @(posedge COLREQB) if (column >= 0 && restored < 0) restored = $realtime;
  always @(posedge pixel.power_off) if (powered_off < 0) powered_off = $realtime;
  always @(negedge pixel.power_off) if (!RST && powered_off >= 0 && powered_on < 0) powered_on = $realtime;

  // CHECKS
  task check;
    input held;
    input [8*80:1] message;
    if (!held) begin
      $display("tfs_pixel_tb: FAIL %0s: %0s", frame_name, message);
      $finish;
    end
  endtask

  task frame;
    input [8*6:1] name;
    input real current_pa;
    begin
      frame_name = name;
      reset_request = -1;
      spike = -1;
      second_request = -1;
      acknowledge = -1;
      row_release = -1;
      column = -1;
      restored = -1;
      second_column = -1;
      powered_off = -1;
      powered_on = -1;
      pixel.photocurrent_pa = current_pa;

      // reset from standby
      RST = 1'b1;
      #(RESET_NS);
      check(reset_request >= 0, "no row request during reset");
      check(ROWREQB === 1'b1, "the row request during reset was not dropped before RST fell");
      check(COLREQB === 1'b1, "COLREQB was low as RST fell");
      check(pixel.power_off === 1'b0, "PC was not low as RST fell");
      RST = 1'b0;
      reset_fall = $realtime;

      // The watchdog ends the frame once the sweep bench's window and the hold have passed.
      fork : awaiting
        @(negedge ROWACK) disable awaiting;
        #(WINDOW_FC / current_pa * 1.0e6 + HOLD_NS) disable awaiting;
      join

      // handshake order
      check(powered_off < 0 || (acknowledge >= 0 && powered_off >= acknowledge),
            "PC rose before ROWACK rose, a power-off without acknowledge");
      check(spike >= 0, "ROWREQB did not fall after RST fell");
      check(row_release >= 0, "ROWREQB was not released after ROWACK rose");
      check(row_release >= acknowledge, "ROWREQB was released before ROWACK rose");
      check(column >= 0, "COLREQB did not fall after ROWACK rose");
      check(column >= acknowledge, "COLREQB fell before ROWACK rose");
      check(powered_off >= 0, "PC did not rise after COLREQB fell");
      check(powered_off >= column, "PC rose before COLREQB fell");
      check(restored >= 0, "COLREQB was not restored");
      check(restored >= powered_off, "COLREQB was restored before PC rose");
      check(ROWACK === 1'b0, "ROWACK did not fall");

      // hold after ROWACK falls
      #(HOLD_NS);
      check(second_request < 0, "ROWREQB fell again after ROWACK rose");
      check(second_column < 0, "COLREQB fell again after it was restored");
      check(powered_on < 0 && pixel.power_off === 1'b1, "PC fell again after it rose");
      check(ROWREQB === 1'b1 && COLREQB === 1'b1, "a request line was low 1 us after ROWACK fell");

      $display("tfs_pixel_tb: t_%0s_us = %.6f", name, (spike - reset_fall) / 1000.0);
    end
  endtask

  // FRAMES
  initial begin
    #100;
    frame("1pa", 1.0);
    frame("100pa", 100.0);
    frame("10na", 10000.0);
    $display("tfs_pixel_tb: PASS");
    $finish;
  end
endmodule
