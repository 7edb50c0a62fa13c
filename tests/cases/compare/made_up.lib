/* ==========================================================================
 * made_up.lib  Made-up tables in both index orders
 * ========================================================================== */
library (made_up) {
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  nom_voltage : 3.3;
  lu_table_template (slew_by_load) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.06, 0.26");
    index_2 ("0.005, 0.01, 0.03, 0.1");
  }
  lu_table_template (load_by_slew) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("0.005, 0.01, 0.03, 0.1");
    index_2 ("0.02, 0.06, 0.26");
  }
  cell (made_up_nor2) {
    area : 11.52;
    pin (A) {
      direction : input;
      capacitance : 0.004;
    }
    pin (B) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "!(A | B)";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (slew_by_load) {
          values ( \
            "0.10, 0.12, 0.18, 0.40", \
            "0.14, 0.16, 0.24, 0.46", \
            "0.30, 0.34, 0.44, 0.70" \
          );
        }
        cell_fall (load_by_slew) {
          values ( \
            "0.10, 0.14, 0.30", \
            "0.12, 0.16, 0.34", \
            "0.18, 0.24, 0.44", \
            "0.40, 0.46, 0.70" \
          );
        }
      }
    }
  }
}
