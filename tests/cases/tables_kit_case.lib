/* Stand-in for the kit's Liberty, on the kit's load grid for sg13g2_inv_2. Every table is bilinear in slew and load, so interpolation at any point gives the value of its formula. The values are made up. */
library (kit_case_typ_1p20V_25C) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1uA";
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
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
  operating_conditions (kit_case_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : kit_case_typ_1p20V_25C;
  lu_table_template (delay_7x7) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
  }
  power_lut_template (energy_7x7) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
  }
  cell (sg13g2_inv_2) {
    area : 7.2576;
    cell_leakage_power : 150.0;
    leakage_power () {
      value : 200.0;
      when : "A&!Y";
    }
    leakage_power () {
      value : 100.0;
      when : "!A&Y";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0304586, 0.16871, 0.262891, 0.418651, 0.679458, 1.11414, 1.8386", \
            "0.0617366, 0.203561, 0.300175, 0.459959, 0.727506, 1.17342, 1.9166", \
            "0.092774, 0.238143, 0.337172, 0.50095, 0.775184, 1.23224, 1.994", \
            "0.155089, 0.307576, 0.411453, 0.58325, 0.87091, 1.35034, 2.1494", \
            "0.279961, 0.446709, 0.560302, 0.748168, 1.06273, 1.58701, 2.4608", \
            "0.529463, 0.724708, 0.857714, 1.07768, 1.44601, 2.05988, 3.083", \
            "1.02847, 1.28071, 1.45254, 1.73672, 2.21256, 3.00562, 4.3274" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0187432, 0.225354, 0.366102, 0.598878, 0.988643, 1.63825, 2.72093", \
            "0.02815, 0.236905, 0.379113, 0.614304, 1.00811, 1.66446, 2.75837", \
            "0.0374844, 0.248366, 0.392023, 0.62961, 1.02743, 1.69046, 2.79552", \
            "0.0562256, 0.271378, 0.417944, 0.660342, 1.06622, 1.74268, 2.87011", \
            "0.0937805, 0.31749, 0.469885, 0.721925, 1.14394, 1.84731, 3.01958", \
            "0.168818, 0.409625, 0.573668, 0.844971, 1.29924, 2.05637, 3.31824", \
            "0.318892, 0.593896, 0.781234, 1.09106, 1.60985, 2.47449, 3.91555" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0357293, 0.127755, 0.190445, 0.294125, 0.467729, 0.757068, 1.2393", \
            "0.0513683, 0.14518, 0.209087, 0.31478, 0.491753, 0.786708, 1.2783", \
            "0.066887, 0.162472, 0.227586, 0.335275, 0.515592, 0.81612, 1.317", \
            "0.0980447, 0.197188, 0.264727, 0.376425, 0.563455, 0.875172, 1.3947", \
            "0.16048, 0.266755, 0.339151, 0.458884, 0.659366, 0.993504, 1.5504", \
            "0.285231, 0.405754, 0.487857, 0.623642, 0.851004, 1.22994, 1.8615", \
            "0.534734, 0.683753, 0.785269, 0.95316, 1.23428, 1.70281, 2.4837" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0148824, 0.161826, 0.261927, 0.427479, 0.704682, 1.16669, 1.9367", \
            "0.0219375, 0.170488, 0.271685, 0.439048, 0.719284, 1.18634, 1.96478", \
            "0.0289383, 0.179084, 0.281367, 0.450528, 0.733773, 1.20585, 1.99264", \
            "0.0429942, 0.196343, 0.300808, 0.473577, 0.762864, 1.24501, 2.04858", \
            "0.0711604, 0.230927, 0.339764, 0.519763, 0.821158, 1.32348, 2.16069", \
            "0.127438, 0.300029, 0.417601, 0.612048, 0.937634, 1.48028, 2.38468", \
            "0.239994, 0.438232, 0.573276, 0.796618, 1.17059, 1.79386, 2.83266" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0030382, 0.003084, 0.0031152, 0.0031668, 0.0032532, 0.0033972, 0.0036372", \
            "0.0031942, 0.00324, 0.0032712, 0.0033228, 0.0034092, 0.0035532, 0.0037932", \
            "0.003349, 0.0033948, 0.003426, 0.0034776, 0.003564, 0.003708, 0.003948", \
            "0.0036598, 0.0037056, 0.0037368, 0.0037884, 0.0038748, 0.0040188, 0.0042588", \
            "0.0042826, 0.0043284, 0.0043596, 0.0044112, 0.0044976, 0.0046416, 0.0048816", \
            "0.005527, 0.0055728, 0.005604, 0.0056556, 0.005742, 0.005886, 0.006126", \
            "0.0080158, 0.0080616, 0.0080928, 0.0081444, 0.0082308, 0.0083748, 0.0086148" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0028289, 0.0028747, 0.0029059, 0.0029575, 0.0030439, 0.0031879, 0.0034279", \
            "0.0029459, 0.0029917, 0.0030229, 0.0030745, 0.0031609, 0.0033049, 0.0035449", \
            "0.003062, 0.0031078, 0.003139, 0.0031906, 0.003277, 0.003421, 0.003661", \
            "0.0032951, 0.0033409, 0.0033721, 0.0034237, 0.0035101, 0.0036541, 0.0038941", \
            "0.0037622, 0.003808, 0.0038392, 0.0038908, 0.0039772, 0.0041212, 0.0043612", \
            "0.0046955, 0.0047413, 0.0047725, 0.0048241, 0.0049105, 0.0050545, 0.0052945", \
            "0.0065621, 0.0066079, 0.0066391, 0.0066907, 0.0067771, 0.0069211, 0.0071611" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00567;
    }
  }
}
