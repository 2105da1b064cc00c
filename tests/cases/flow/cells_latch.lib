library (cells) {
  cell (sg13g2_dfrbpq_1) {
    ff (IQ,IQN) {
      clocked_on : "CLK";
    }
  }
  cell (sg13g2_dlhq_1) {
    latch (IQ,IQN) {
      enable : "GATE";
    }
  }
  cell (sg13g2_lgcp_1) {
    clock_gating_integrated_cell : "latch_posedge";
  }
  cell (sg13g2_inv_1) {
  }
}
