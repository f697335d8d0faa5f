/* ----------------------------------------------------------------
   load_probe_garbled.lib    Short receiver rows in a pin and an arc
   ---------------------------------------------------------------- */
library (usecap_load_probe_garbled) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  capacitive_load_unit (1, pf);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;

  lu_table_template (receiver_probe) {
    variable_1 : input_net_transition;
    index_1 ("0.01, 3.0");
  }
  lu_table_template (arc_probe) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 3.0");
    index_2 ("0.001, 1.0");
  }

  cell (usecap_probe_garbled) {
    pin (A) {
      direction : input;
      capacitance : 0.030;
      receiver_capacitance () {
        receiver_capacitance1_rise (receiver_probe) { values ("0.030"); }
      }
    }
    pin (Z) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (arc_probe)       { values ("0.1, 0.2", "0.1, 0.2"); }
        cell_fall (arc_probe)       { values ("0.1, 0.2", "0.1, 0.2"); }
        rise_transition (arc_probe) { values ("0.1, 0.2", "0.1, 0.2"); }
        fall_transition (arc_probe) { values ("0.1, 0.2", "0.1, 0.2"); }
        receiver_capacitance1_rise (arc_probe) { values ("0.030, 0.030", "0.030"); }
      }
    }
  }
}
