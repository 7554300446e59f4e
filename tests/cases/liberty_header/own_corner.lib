/* A made-up corner in the forms the Liberty grammar allows
   but the kit does not use */
library ("own_corner") {
  delay_model : table_lookup;
  time_unit : "10ps";
  voltage_unit : 1mV;
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "100ohm";
  capacitive_load_unit (10, ff);
  input_threshold_pct_rise : 45;
  input_threshold_pct_fall : 55;
  output_threshold_pct_rise : 40;
  output_threshold_pct_fall : 60;
  slew_lower_threshold_pct_rise : 10;
  slew_lower_threshold_pct_fall : 30;
  slew_upper_threshold_pct_rise : 90;
  slew_upper_threshold_pct_fall : 70;
  slew_derate_from_library : 0.5;
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1.32;
  operating_conditions ("fast cold") {
    process : 1;
    temperature : -40; /* ambient */
    voltage : 1.32;
    tree_type : balanced_tree;
  }
  default_operating_conditions : "fast cold";
  wire_load ("small") {
    nom_voltage : 9;
    fanout_length (1, 6.43);
    fanout_length (5, \
                   38.56);
  }
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, \
0.1");
    index_2 ("0.001, 0.01");
  }
  cell (first) {
    everything past here is left unread
  }
}
