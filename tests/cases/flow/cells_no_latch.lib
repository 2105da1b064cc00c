library (cells) {
  cell (sg13g2_dfrbpq_1) {
    ff (IQ,IQN) {
      clocked_on : "CLK";
    }
  }
}
