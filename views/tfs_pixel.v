// Behavioural model of the self power-off time-to-first-spike pixel.
`timescale 1ns / 1ps

module tfs_pixel (VDD, VSS, RST, RSTB, ROWACK, ROWACKB, ROWREQB, COLREQB);
  inout VDD, VSS;
  input RST, RSTB, ROWACK, ROWACKB;
  output ROWREQB, COLREQB;

  // The model reads RST and not RSTB. VDD and VSS only keep the subcircuit's port order.

  // TT FIGURES
  parameter real C_N_FF = 104.5488087;      // sweep bench c_n_ff
  parameter real SWING_V = 1.1352167;       // sweep bench swing_v
  parameter real I_DARK_PA = 0.3080073591;  // sweep bench i_dark_pa
  parameter real T_RESET_REQUEST_NS = 66.7; // power_off bench t_reset_request 166.7 ns, RST rising at 100 ns
  parameter real T_RESET_RELEASE_NS = 16.6; // power_off bench t_reset_release 183.2 ns less t_reset_request
  parameter real T_OFF_NS = 3.764;          // handshake bench t_off_ns

  // PHOTOCURRENT
  // A testbench may set photocurrent_pa between frames, and each fall of RST reads it.
  parameter real PHOTOCURRENT_PA = 100.0;   // spike bench
  real photocurrent_pa = PHOTOCURRENT_PA;
  real spike_ns;

  // standby state
  reg power_off = 1'b1; // PC high
  reg charged = 1'b0;   // N above the inverter threshold
  reg fired = 1'b0;     // X high

  // OPEN-DRAIN REQUESTS
  assign ROWREQB = (fired && ROWACKB === 1'b1) ? 1'b0 : 1'bz; // M11 and M5
  assign COLREQB = (fired && ROWACK === 1'b1) ? 1'b0 : 1'bz;  // M10 and M9

  // RESET
  // A pixel with N low lifts X while RST charges N, so it requests its row and drops the request by
  // itself. The periphery ignores requests during RST (aralia-layout architecture, Operation).
  always @(posedge RST) begin
    disable integration;
    power_off = 1'b0;
    if (!charged) begin
      #(T_RESET_REQUEST_NS) fired = 1'b1;
      #(T_RESET_RELEASE_NS) fired = 1'b0;
      charged = 1'b1;
    end
  end

  // INTEGRATION
  always @(negedge RST) begin : integration
    // fF times V over pA is ms
    spike_ns = C_N_FF * SWING_V / (photocurrent_pa + I_DARK_PA) * 1.0e6;
    if (charged && !power_off) begin
      #(spike_ns);
      charged = 1'b0;
      fired = 1'b1;
    end
  end

  // POWER-OFF
  // M13 and M14 set PC in any pixel of the acknowledged row that sees its column low. M12 then
  // discharges X, and the column buffer restores the bus.
  wire power_off_set = COLREQB === 1'b0 && ROWACKB === 1'b0;

  always @(posedge power_off_set) begin
    #(T_OFF_NS);
    if (power_off_set) begin
      power_off = 1'b1;
      fired = 1'b0;
    end
  end
endmodule
