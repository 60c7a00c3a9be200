/* The ideal switch inverter of switch_inverter.spice on a 3 by 2 grid: ln 2 RC delays and ln 4 RC transitions of 10 kohm. */
library (corvane_switch_tt_1p20V_25C) {
  technology (cmos);
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1pW";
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
  default_max_transition : 0.18;
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : tt_1p20V_25C;
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.18");
    index_2 ("0.01, 0.03");
  }
  power_lut_template (energy_3x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.1, 0.18");
    index_2 ("0.01, 0.03");
  }
  cell (corvane_switch_inv) {
    area : 1.0000;
    cell_leakage_power : 0;
    leakage_power () {
      when : "!A";
      value : 0;
    }
    leakage_power () {
      when : "A";
      value : 0;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0;
      rise_capacitance : 0;
      fall_capacitance : 0;
      max_transition : 0.18;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!A";
      max_capacitance : 0.03;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_3x2) {
          index_1 ("0.02, 0.1, 0.18");
          index_2 ("0.01, 0.03");
          values ( \
            "0.0693147, 0.207944", \
            "0.0693147, 0.207944", \
            "0.0693147, 0.207944" \
          );
        }
        rise_transition (delay_3x2) {
          index_1 ("0.02, 0.1, 0.18");
          index_2 ("0.01, 0.03");
          values ( \
            "0.138629, 0.415888", \
            "0.138629, 0.415888", \
            "0.138629, 0.415888" \
          );
        }
        cell_fall (delay_3x2) {
          index_1 ("0.02, 0.1, 0.18");
          index_2 ("0.01, 0.03");
          values ( \
            "0.0693147, 0.207944", \
            "0.0693147, 0.207944", \
            "0.0693147, 0.207944" \
          );
        }
        fall_transition (delay_3x2) {
          index_1 ("0.02, 0.1, 0.18");
          index_2 ("0.01, 0.03");
          values ( \
            "0.138629, 0.415888", \
            "0.138629, 0.415888", \
            "0.138629, 0.415888" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_3x2) {
          index_1 ("0.02, 0.1, 0.18");
          index_2 ("0.01, 0.03");
          values ( \
            "0, 0", \
            "0, 0", \
            "0, 0" \
          );
        }
        fall_power (energy_3x2) {
          index_1 ("0.02, 0.1, 0.18");
          index_2 ("0.01, 0.03");
          values ( \
            "0, 0", \
            "0, 0", \
            "0, 0" \
          );
        }
      }
    }
  }
}
