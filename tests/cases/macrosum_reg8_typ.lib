/* cureg_reg8 as eight cureg_bit_1 of lib/cureg_typ.lib, for the macrosum tests. */
library (cureg_reg8_typ) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, pf);
  pulling_resistance_unit : "1kohm";
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  nom_process : 1;
  nom_voltage : 1.2;
  nom_temperature : 25;
  operating_conditions (typ) {
    process : 1;
    voltage : 1.2;
    temperature : 25;
  }
  default_operating_conditions : typ;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  voltage_map (VDDH, 3.3);
  lu_table_template (delay_template_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.15, 0.6");
    index_2 ("0.001, 0.006, 0.024");
  }
  power_lut_template (energy_template_3x3) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.15, 0.6");
    index_2 ("0.001, 0.006, 0.024");
  }
  power_lut_template (input_energy_template_3) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.15, 0.6");
  }
  cell (cureg_reg8) {
    area : 1785.3696;
    cell_leakage_power : 22.371;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VDDH) {
      voltage_name : VDDH;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (CLK) {
      direction : input;
      related_power_pin : "VDD";
      related_ground_pin : "VSS";
      clock : true;
      capacitance : 0.0351338;
      rise_capacitance : 0.0351176;
      fall_capacitance : 0.03515;
      max_transition : 0.6;
      internal_power () {
        rise_power (input_energy_template_3) {
          index_1 ("0.02, 0.15, 0.6");
          values ("0.105162, 0.101592, 0.111858");
        }
        fall_power (input_energy_template_3) {
          index_1 ("0.02, 0.15, 0.6");
          values ("0.15507, 0.152216, 0.162987");
        }
      }
    }
    pin (ISO) {
      direction : input;
      related_power_pin : "VDDH";
      related_ground_pin : "VSS";
      capacitance : 0.0332987;
      rise_capacitance : 0.0333061;
      fall_capacitance : 0.0332914;
      max_transition : 0.6;
      internal_power () {
        rise_power (input_energy_template_3) {
          index_1 ("0.02, 0.15, 0.6");
          values ("1.92273e-05, 0.00114554, 0.0983768");
        }
        fall_power (input_energy_template_3) {
          index_1 ("0.02, 0.15, 0.6");
          values ("0.534118, 0.515858, 0.673606");
        }
      }
    }
  }
}
