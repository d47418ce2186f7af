// chop_ctrl: chopper phase control of thasense.
//
// PH follows CLK while chopping and equals HOLD_PH when held or in reset.
// CHOP_EN is synchronised by two flops clocked on the CLK edge after which
// CLK equals HOLD_PH (CLK XNOR HOLD_PH rising), so the output mux changes its
// select only while both of its inputs are equal and PH never carries a
// pulse shorter than half a clock period. RST_N clears both flops
// asynchronously, which selects HOLD_PH. RUN is the mux select itself, so it
// is high exactly while PH chops and changes on the same commit edge.
//
// The commit-clock XNOR and the output mux are kit cells instantiated here:
// synthesis and abc may otherwise rebuild them as AND-OR logic whose
// select-to-output path can glitch, and the mux2 cell is two tri-state
// inverters that hold their output while the select changes with equal data.

module chop_ctrl (
  input  logic CLK,      // 1 MHz chopper clock
  input  logic RST_N,    // asynchronous reset, low active
  input  logic CHOP_EN,  // asynchronous, high = chop
  input  logic HOLD_PH,  // phase held when not chopping
  output logic PH,       // to chop_drv
  output logic RUN       // to orl: PH chops, out of reset
);

  logic clk_commit;  // rises when CLK becomes equal to HOLD_PH
  logic en_meta;     // first synchroniser stage
  logic en;          // mux select, high = PH follows CLK

  sky130_fd_sc_hd__xnor2_1 u_commit_xnor (
    .A (CLK),
    .B (HOLD_PH),
    .Y (clk_commit)
  );

  always_ff @(posedge clk_commit or negedge RST_N) begin
    if (!RST_N) begin
      en_meta <= 1'b0;
      en      <= 1'b0;
    end else begin
      en_meta <= CHOP_EN;
      en      <= en_meta;
    end
  end

  sky130_fd_sc_hd__mux2_1 u_ph_mux (
    .A0 (HOLD_PH),
    .A1 (CLK),
    .S  (en),
    .X  (PH)
  );

  assign RUN = en;

endmodule
