library (ogbus_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  cell (og_mux2_1) {
    area : 9.072;
    pin (D0) {
      direction : "input";
      capacitance : 0.0031;
      rise_capacitance : 0.0032;
      fall_capacitance : 0.0030;
    }
  }
  cell (og_mux2_2) {
    area : 10.8864;
    pin (D0) {
      direction : "input";
      capacitance : 0.002244;
      rise_capacitance : 0.00224;
      fall_capacitance : 0.002248;
      max_transition : 2.5074;
    }
    pin (D1) {
      direction : "input";
      capacitance : 0.00313;
      rise_capacitance : 0.00312;
      fall_capacitance : 0.00314;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : "output";
      function : "(S&D1)|(!S&D0)";
      max_capacitance : 1.2;
    }
  }
}
