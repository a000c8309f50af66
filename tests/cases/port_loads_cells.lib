library (port_loads_cells) {
  capacitive_load_unit (1,ff);
  cell (BUFx2_ASAP7_75t_R) {
    pin (A) {
      direction : input;
      capacitance : 0.5;
      rise_capacitance : 0.6;
    }
    pin (Y) {
      direction : output;
      max_capacitance : 46;
    }
  }
  cell (DFFHQNx1_ASAP7_75t_R) {
    pin (CLK) {
      direction : input;
      capacitance : 0.52;
    }
    pin (D) {
      direction : input;
      capacitance : 0.62;
    }
    pin (QN) {
      direction : output;
    }
  }
  cell (NAND2xp5_ASAP7_75t_R) {
    pin (A) {
      direction : input;
      capacitance : 0.44;
    }
    pin (B) {
      direction : input;
      capacitance : 0.46;
    }
    pin (Y) {
      direction : output;
    }
  }
}
