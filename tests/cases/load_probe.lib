/* ----------------------------------------------------------------
   load_probe.lib    Made-up load cells for the OpenSTA load probe
   ---------------------------------------------------------------- */
library (usecap_load_probe) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1pW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;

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

  /* ----------------------------------------------------------------
     Pin capacitance of each edge
     ---------------------------------------------------------------- */
  cell (usecap_probe_load) {
    pin (A) {
      direction : input;
      capacitance      : 0.030;
      rise_capacitance : 0.030;
      fall_capacitance : 0.030;
    }
  }
  cell (usecap_probe_load_rise) {
    pin (A) {
      direction : input;
      capacitance      : 0.030;
      rise_capacitance : 0.045;
      fall_capacitance : 0.030;
    }
  }
  cell (usecap_probe_load_fall) {
    pin (A) {
      direction : input;
      capacitance      : 0.030;
      rise_capacitance : 0.030;
      fall_capacitance : 0.045;
    }
  }

  /* ----------------------------------------------------------------
     Receiver capacitance in the pin group
     ---------------------------------------------------------------- */
  cell (usecap_probe_receiver_low) {
    pin (A) {
      direction : input;
      capacitance      : 0.030;
      rise_capacitance : 0.030;
      fall_capacitance : 0.030;
      receiver_capacitance () {
        receiver_capacitance1_rise (receiver_probe) { values ("0.030, 0.030"); }
        receiver_capacitance1_fall (receiver_probe) { values ("0.030, 0.030"); }
        receiver_capacitance2_rise (receiver_probe) { values ("0.030, 0.030"); }
        receiver_capacitance2_fall (receiver_probe) { values ("0.030, 0.030"); }
      }
    }
  }
  cell (usecap_probe_receiver_high) {
    pin (A) {
      direction : input;
      capacitance      : 0.030;
      rise_capacitance : 0.030;
      fall_capacitance : 0.030;
      receiver_capacitance () {
        receiver_capacitance1_rise (receiver_probe) { values ("0.060, 0.060"); }
        receiver_capacitance1_fall (receiver_probe) { values ("0.060, 0.060"); }
        receiver_capacitance2_rise (receiver_probe) { values ("0.060, 0.060"); }
        receiver_capacitance2_fall (receiver_probe) { values ("0.060, 0.060"); }
      }
    }
  }

  /* ----------------------------------------------------------------
     Receiver capacitance in the timing group of an arc A to Z
     ---------------------------------------------------------------- */
  cell (usecap_probe_arc_low) {
    pin (A) {
      direction : input;
      capacitance      : 0.030;
      rise_capacitance : 0.030;
      fall_capacitance : 0.030;
    }
    pin (Z) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (arc_probe)       { values ("0.1, 0.2", "0.1, 0.2"); }
        cell_fall (arc_probe)       { values ("0.1, 0.2", "0.1, 0.2"); }
        rise_transition (arc_probe) { values ("0.1, 0.2", "0.1, 0.2"); }
        fall_transition (arc_probe) { values ("0.1, 0.2", "0.1, 0.2"); }
        receiver_capacitance1_rise (arc_probe) { values ("0.030, 0.030", "0.030, 0.030"); }
        receiver_capacitance1_fall (arc_probe) { values ("0.030, 0.030", "0.030, 0.030"); }
        receiver_capacitance2_rise (arc_probe) { values ("0.030, 0.030", "0.030, 0.030"); }
        receiver_capacitance2_fall (arc_probe) { values ("0.030, 0.030", "0.030, 0.030"); }
      }
    }
  }
  cell (usecap_probe_arc_high) {
    pin (A) {
      direction : input;
      capacitance      : 0.030;
      rise_capacitance : 0.030;
      fall_capacitance : 0.030;
    }
    pin (Z) {
      direction : output;
      function : "A";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (arc_probe)       { values ("0.1, 0.2", "0.1, 0.2"); }
        cell_fall (arc_probe)       { values ("0.1, 0.2", "0.1, 0.2"); }
        rise_transition (arc_probe) { values ("0.1, 0.2", "0.1, 0.2"); }
        fall_transition (arc_probe) { values ("0.1, 0.2", "0.1, 0.2"); }
        receiver_capacitance1_rise (arc_probe) { values ("0.060, 0.060", "0.060, 0.060"); }
        receiver_capacitance1_fall (arc_probe) { values ("0.060, 0.060", "0.060, 0.060"); }
        receiver_capacitance2_rise (arc_probe) { values ("0.060, 0.060", "0.060, 0.060"); }
        receiver_capacitance2_fall (arc_probe) { values ("0.060, 0.060", "0.060, 0.060"); }
      }
    }
  }
}
