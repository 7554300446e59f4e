/* Hand-written sample in the layout of aglitch immunity, for tools/check_immunity_liberty.sh. Its heights are placeholders and were not measured. */
library (sg13g2_dfrbp_1_tt_1p20V_125C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.2;
  operating_conditions (tt_1p20V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.2;
  }
  default_operating_conditions : tt_1p20V_125C;
  noise_lut_template (noise_width_4) {
    variable_1 : input_noise_width;
    index_1 ("0.1, 0.15, 0.2, 0.5");
  }
  cell (sg13g2_dfrbp_1) {
    ff (IQ, IQN) {
      next_state : "D";
      clocked_on : "CLK";
      clear : "!RESET_B";
    }
    pin (D) {
      direction : input;
      noise_immunity_low (noise_width_4) {
        index_1 ("0.1, 0.15, 0.2, 0.5");
        values ("1.2, 0.9, 0.8, 0.7");
      }
      noise_immunity_high (noise_width_4) {
        index_1 ("0.1, 0.15, 0.2, 0.5");
        values ("1.2, 0.9, 0.8, 0.7");
      }
    }
    pin (CLK) {
      direction : input;
      clock : true;
      noise_immunity_low (noise_width_4) {
        index_1 ("0.1, 0.15, 0.2, 0.5");
        values ("1.2, 0.9, 0.8, 0.7");
      }
      noise_immunity_high (noise_width_4) {
        index_1 ("0.1, 0.15, 0.2, 0.5");
        values ("1.2, 0.9, 0.8, 0.7");
      }
    }
    pin (RESET_B) {
      direction : input;
      noise_immunity_high (noise_width_4) {
        index_1 ("0.1, 0.15, 0.2, 0.5");
        values ("1.2, 0.9, 0.8, 0.7");
      }
      /* noise_immunity_low: immune by function. A flop's reset held active changes no state while the clock is still. */
    }
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (Q_N) {
      direction : output;
      function : "IQN";
    }
  }
}
