/* ------------------------------------------------------------------
 * usecap_test_ff.lib    Pad-like test library in fF and ps
 * ------------------------------------------------------------------ */

library (usecap_test_ff) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (vdd,   1.2);
  voltage_map (iovdd, 3.3);
  voltage_map (vss,   0);
  voltage_map (iovss, 0);
  default_input_pin_cap  : 7;
  default_inout_pin_cap  : 8;
  default_output_pin_cap : 0;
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
  operating_conditions (usecap_test_ff) {
    process     : 1;
    temperature : 25;
    voltage     : 1.2;
  }
  default_operating_conditions : usecap_test_ff;

  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("20, 500");
    index_2 ("1000, 5000, 15000");
  }

  /* output driver, core pin with ranges */
  cell (usecap_PadOut) {
    pad_cell : true;
    area : 14400;
    pg_pin (iovdd) { pg_type : primary_power;  voltage_name : "iovdd"; }
    pg_pin (iovss) { pg_type : primary_ground; voltage_name : "iovss"; }
    pg_pin (vdd)   { pg_type : primary_power;  voltage_name : "vdd"; }
    pg_pin (vss)   { pg_type : primary_ground; voltage_name : "vss"; }
    pin (pad) {
      direction : "output";
      is_pad : true;
      function : "c2p";
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x3) {
          index_1 ("20, 500");
          index_2 ("2000, 6000, 14000");
          values ( \
            "1700, 1900, 2300", \
            "1750, 1950, 2350" \
          );
        }
        cell_fall (delay_2x3) {
          index_1 ("20, 500");
          index_2 ("2000, 6000, 14000");
          values ("1800, 2000, 2400", \
                  "1850, 2050, 2450");
        }
        rise_transition (delay_2x3) {
          index_1 ("20, 500");
          index_2 ("2000, 6000, 14000");
          values ("60, 150, 330", "90, 180, 360");
        }
        fall_transition (delay_2x3) {
          index_1 ("20, 500");
          index_2 ("2000, 6000, 14000");
          values ("130, 200, 340", "150, 220, 360");
        }
      }
    }
    pin (c2p) {
      direction : "input";
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 39.2183;
      rise_capacitance : 38.0654;
      rise_capacitance_range (34.1714, 40.5906);
      fall_capacitance : 40.3712;
      fall_capacitance_range (36.0774, 43.0673);
    }
  }

  /* input receiver, pad pin without ranges */
  cell (usecap_PadIn) {
    pad_cell : true;
    area : 14400;
    pg_pin (iovdd) { pg_type : primary_power;  voltage_name : "iovdd"; }
    pg_pin (iovss) { pg_type : primary_ground; voltage_name : "iovss"; }
    pg_pin (vdd)   { pg_type : primary_power;  voltage_name : "vdd"; }
    pg_pin (vss)   { pg_type : primary_ground; voltage_name : "vss"; }
    pin ("pad") {
      direction : "input";
      is_pad : true;
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      capacitance : 218.5;
      rise_capacitance : 213.2;
      fall_capacitance : 223.8;
    }
    pin (p2c) {
      direction : "output";
      function : "pad";
      related_power_pin : vdd;
      related_ground_pin : vss;
      timing () {
        related_pin : "pad";
        timing_sense : positive_unate;
        cell_rise (delay_2x3) {
          values ("90, 110, 150", "95, 115, 155");
        }
        cell_fall (delay_2x3) {
          values ("450, 480, 520", "490, 520, 560");
        }
        rise_transition (delay_2x3) {
          values ("60, 100, 190", "70, 110, 200");
        }
        fall_transition (delay_2x3) {
          values ("130, 160, 250", "140, 170, 260");
        }
      }
    }
  }

  /* bidirectional pad with tristate enable */
  cell (usecap_PadInOut) {
    pad_cell : true;
    area : 14400;
    pg_pin (iovdd) { pg_type : primary_power;  voltage_name : "iovdd"; }
    pg_pin (iovss) { pg_type : primary_ground; voltage_name : "iovss"; }
    pg_pin (vdd)   { pg_type : primary_power;  voltage_name : "vdd"; }
    pg_pin (vss)   { pg_type : primary_ground; voltage_name : "vss"; }
    pin (pad) {
      direction : "inout";
      is_pad : true;
      function : "c2p";
      three_state : "c2p_en'";
      related_power_pin : iovdd;
      related_ground_pin : iovss;
      capacitance : 354.236;
      rise_capacitance : 350.65;
      rise_capacitance_range (319.563, 372.349);
      fall_capacitance : 357.822;
      fall_capacitance_range (333.658, 374.009);
      timing () {
        related_pin : "c2p";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_2x3) {
          index_1 ("20, 500");
          index_2 ("1000, 4000, 10000");
          values ("1740, 2100, 2570", "1830, 2200, 2660");
        }
        cell_fall (delay_2x3) {
          index_1 ("20, 500");
          index_2 ("1000, 4000, 10000");
          values ("1900, 2250, 2700", "1990, 2340, 2790");
        }
        rise_transition (delay_2x3) {
          index_1 ("20, 500");
          index_2 ("1000, 4000, 10000");
          values ("80, 170, 390", "95, 185, 400");
        }
        fall_transition (delay_2x3) {
          index_1 ("20, 500");
          index_2 ("1000, 4000, 10000");
          values ("120, 210, 420", "135, 225, 435");
        }
      }
      timing () {
        related_pin : "c2p_en";
        timing_sense : positive_unate;
        timing_type : three_state_enable;
        cell_rise (delay_2x3) {
          index_1 ("20, 500");
          index_2 ("1000, 4000, 10000");
          values ("1800, 2150, 2600", "1890, 2240, 2690");
        }
        cell_fall (delay_2x3) {
          index_1 ("20, 500");
          index_2 ("1000, 4000, 10000");
          values ("1950, 2300, 2750", "2040, 2390, 2840");
        }
        rise_transition (delay_2x3) {
          index_1 ("20, 500");
          index_2 ("1000, 4000, 10000");
          values ("80, 170, 390", "95, 185, 400");
        }
        fall_transition (delay_2x3) {
          index_1 ("20, 500");
          index_2 ("1000, 4000, 10000");
          values ("120, 210, 420", "135, 225, 435");
        }
      }
    }
    pin (p2c) {
      direction : "output";
      function : "pad";
      related_power_pin : vdd;
      related_ground_pin : vss;
    }
    pin (c2p) {
      direction : "input";
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 27.5776;
    }
    pin (c2p_en) {
      direction : "input";
      related_power_pin : vdd;
      related_ground_pin : vss;
      capacitance : 25.2782;
      rise_capacitance : 26.0925;
      fall_capacitance : 24.464;
    }
  }
}
