/* ------------------------------------------------------------------
 * pad_outputs.lib    Output pads whose first table points all differ
 * ------------------------------------------------------------------ */

library (pad_outputs) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  voltage_map (vdd,   1.2);
  voltage_map (iovdd, 3.3);
  voltage_map (vss,   0);
  voltage_map (iovss, 0);
  input_threshold_pct_rise      : 50;
  input_threshold_pct_fall      : 50;
  output_threshold_pct_rise     : 50;
  output_threshold_pct_fall     : 50;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 10;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 90;
  nom_process     : 1;
  nom_temperature : 25;
  nom_voltage     : 1.2;
  operating_conditions (pad_outputs) {
    process     : 1;
    temperature : 25;
    voltage     : 1.2;
  }
  default_operating_conditions : pad_outputs;

  lu_table_template (pad_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 1");
    index_2 ("5, 10");
  }

  /* slow output pad, the later name */
  cell (usecap_PadOutSlow) {
    pad_cell : true;
    pin (pad) {
      direction : "output";
      is_pad : true;
      function : "c2p";
      max_capacitance : 1.27;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        cell_rise (pad_2x2) {
          index_1 ("0.031, 0.4");
          index_2 ("1.7, 5.2");
          values ("2.11, 2.61", "2.23, 2.79");
        }
        cell_fall (pad_2x2) {
          index_1 ("0.031, 0.4");
          index_2 ("1.7, 5.2");
          values ("1.93, 2.44", "2.05, 2.57");
        }
        rise_transition (pad_2x2) {
          index_1 ("0.031, 0.4");
          index_2 ("1.7, 5.2");
          values ("0.83, 1.92", "0.86, 1.95");
        }
        fall_transition (pad_2x2) {
          index_1 ("0.031, 0.4");
          index_2 ("1.7, 5.2");
          values ("0.97, 2.13", "1.01, 2.17");
        }
      }
    }
    pin (c2p) {
      direction : "input";
      capacitance : 0.0391;
    }
  }

  /* fast output pad, the earlier name */
  cell (usecap_PadOutFast) {
    pad_cell : true;
    pin (pad) {
      direction : "output";
      is_pad : true;
      function : "c2p";
      max_capacitance : 3.9;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        cell_rise (pad_2x2) {
          index_1 ("0.017, 0.6");
          index_2 ("2.6, 8");
          values ("1.52, 1.98", "1.57, 2.04");
        }
        cell_fall (pad_2x2) {
          index_1 ("0.017, 0.6");
          index_2 ("2.6, 8");
          values ("1.44, 1.87", "1.49, 1.93");
        }
        rise_transition (pad_2x2) {
          index_1 ("0.017, 0.6");
          index_2 ("2.6, 8");
          values ("0.41, 1.13", "0.44, 1.16");
        }
        fall_transition (pad_2x2) {
          index_1 ("0.017, 0.6");
          index_2 ("2.6, 8");
          values ("0.53, 1.37", "0.55, 1.39");
        }
      }
    }
    pin (c2p) {
      direction : "input";
      capacitance : 0.0392;
    }
  }

  /* three-state pad with a c2p arc, not an output pad */
  cell (usecap_PadTriOut) {
    pad_cell : true;
    pin (pad) {
      direction : "output";
      is_pad : true;
      function : "c2p";
      three_state : "c2p_en'";
      capacitance : 0.241;
      max_capacitance : 4.2;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        rise_transition (pad_2x2) {
          values ("0.61, 1.52", "0.63, 1.55");
        }
        fall_transition (pad_2x2) {
          values ("0.72, 1.64", "0.74, 1.66");
        }
      }
    }
    pin (c2p) {
      direction : "input";
      capacitance : 0.0393;
    }
    pin (c2p_en) {
      direction : "input";
      capacitance : 0.0061;
    }
  }

  /* input pad */
  cell (usecap_PadIn) {
    pad_cell : true;
    pin (pad) {
      direction : "input";
      is_pad : true;
      capacitance : 0.22;
    }
    pin (p2c) {
      direction : "output";
      function : "pad";
    }
  }
}
