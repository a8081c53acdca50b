/* Small Liberty for tests of tools/ctrl_netlist.py: directions only */
library (cells) {
  pg_pin (VDD) { pg_type : primary_power; }
  cell (inv) {
    pin (A) { direction : input; }
    pin (Y) { direction : output; function : "!A"; }
  }
  cell (nand2) {
    pin (A) { direction : input; }
    pin (B) { direction : "input"; }
    pin (Y) { direction : output; function : "!(A&B)"; }
  }
  cell (dff) {
    ff (IQ, IQN) { clocked_on : "CLK"; next_state : "D"; }
    pin (CLK) { direction : input; clock : true; }
    pin (D) { direction : input; }
    pin (RESET_B) { direction : input; }
    pin (Q) { direction : output; function : "IQ"; }
    pin (Q_N) { direction : output; function : "IQN"; }
  }
  cell (tiehi) {
    pin (L_HI) { direction : output; function : "1"; }
  }
  cell (decap) { area : 1; }
  cell (gate) {
    pin (CLK) { direction : input; }
    pin (GATE) { direction : input; }
    pin (GCLK) { direction : output; }
  }
  cell (fill) { is_filler_cell : true; }
  cell (antenna) {
    pin (A) { direction : input; }
  }
}
