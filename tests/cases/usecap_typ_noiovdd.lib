/* ------------------------------------------------------------------
 * usecap_typ_noiovdd.lib    Typical header without an iovdd rail
 * ------------------------------------------------------------------ */

library (usecap_typ_1p2V_3p3V_25C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ps";
  voltage_unit : "1V";
  voltage_map (vdd,   1.2);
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
  operating_conditions (usecap_typ_1p2V_3p3V_25C) {
    process     : 1;
    temperature : 25;
    voltage     : 1.2;
  }
  default_operating_conditions : usecap_typ_1p2V_3p3V_25C;
}
