/* Test library in the form of the characteriser's output, with two cells. The values are made up. */
library (corvane_case_tt_1p20V_25C) {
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
  operating_conditions (corvane_case_tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : corvane_case_tt_1p20V_25C;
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
  cell (corvane_inv_2) {
    area : 13.104;
    cell_leakage_power : 98.5;
    leakage_power () {
      value : 120.4;
      when : "A&!Y";
    }
    leakage_power () {
      value : 76.6;
      when : "!A&Y";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0233829, 0.0864779, 0.130419, 0.203091, 0.324774, 0.527579, 0.865588", \
            "0.0464937, 0.111161, 0.156197, 0.23068, 0.355396, 0.563256, 0.909689", \
            "0.0689456, 0.135173, 0.181296, 0.257577, 0.385302, 0.598177, 0.952969", \
            "0.112576, 0.181937, 0.230242, 0.31013, 0.443898, 0.666843, 1.03842", \
            "0.194192, 0.26983, 0.322507, 0.409626, 0.555501, 0.798625, 1.20383", \
            "0.33403, 0.422212, 0.483625, 0.585191, 0.755257, 1.0387, 1.5111", \
            "0.520794, 0.634064, 0.712948, 0.843409, 1.06186, 1.42594, 2.03274" \
          );
        }
        rise_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0168728, 0.129081, 0.207226, 0.336466, 0.552868, 0.913537, 1.51465", \
            "0.0248016, 0.137884, 0.216637, 0.346883, 0.56497, 0.928447, 1.53424", \
            "0.0327898, 0.146739, 0.226096, 0.35734, 0.577099, 0.943363, 1.5538", \
            "0.0491897, 0.164879, 0.245448, 0.378698, 0.601813, 0.973671, 1.59344", \
            "0.0835066, 0.202684, 0.285682, 0.422948, 0.652789, 1.03586, 1.67431", \
            "0.157883, 0.284029, 0.37188, 0.517173, 0.760454, 1.16592, 1.8417", \
            "0.329864, 0.469947, 0.567505, 0.72885, 0.99901, 1.44928, 2.19972" \
          );
        }
        cell_fall (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0188545, 0.0684678, 0.10302, 0.160164, 0.255847, 0.415318, 0.681104", \
            "0.0381473, 0.0891584, 0.124684, 0.183438, 0.281816, 0.44578, 0.719054", \
            "0.0569309, 0.109329, 0.145821, 0.206172, 0.307225, 0.475648, 0.756352", \
            "0.0935584, 0.148741, 0.187172, 0.250731, 0.357155, 0.534528, 0.830151", \
            "0.162594, 0.223357, 0.265674, 0.33566, 0.452846, 0.648156, 0.973673", \
            "0.283105, 0.355018, 0.405101, 0.487929, 0.626618, 0.857767, 1.24301", \
            "0.454444, 0.548657, 0.614269, 0.722782, 0.904478, 1.2073, 1.71201" \
          );
        }
        fall_transition (delay_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0130982, 0.0939049, 0.150181, 0.243253, 0.399094, 0.65883, 1.09172", \
            "0.0194413, 0.100947, 0.15771, 0.251587, 0.408776, 0.670758, 1.10739", \
            "0.0258318, 0.108031, 0.165277, 0.259952, 0.418479, 0.68269, 1.12304", \
            "0.0389518, 0.122543, 0.180759, 0.277038, 0.43825, 0.706937, 1.15475", \
            "0.0664053, 0.152787, 0.212945, 0.312439, 0.479032, 0.756687, 1.21944", \
            "0.125907, 0.217863, 0.281904, 0.387818, 0.565163, 0.860737, 1.35336", \
            "0.263491, 0.366598, 0.438404, 0.55716, 0.756008, 1.08742, 1.63978" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00255987, 0.00264947, 0.00271187, 0.00281507, 0.00298787, 0.00327587, 0.00375587", \
            "0.00279567, 0.00288527, 0.00294767, 0.00305087, 0.00322367, 0.00351167, 0.00399167", \
            "0.00303206, 0.00312166, 0.00318406, 0.00328726, 0.00346006, 0.00374806, 0.00422806", \
            "0.0035139, 0.0036035, 0.0036659, 0.0037691, 0.0039419, 0.0042299, 0.0047099", \
            "0.00450852, 0.00459812, 0.00466052, 0.00476372, 0.00493652, 0.00522452, 0.00570452", \
            "0.00661203, 0.00670163, 0.00676403, 0.00686723, 0.00704003, 0.00732803, 0.00780803", \
            "0.0112836, 0.0113732, 0.0114356, 0.0115388, 0.0117116, 0.0119996, 0.0124796" \
          );
        }
        fall_power (energy_7x7) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00225561, 0.00233401, 0.00238861, 0.00247891, 0.00263011, 0.00288211, 0.00330211", \
            "0.00247491, 0.00255331, 0.00260791, 0.00269821, 0.00284941, 0.00310141, 0.00352141", \
            "0.00269373, 0.00277213, 0.00282673, 0.00291703, 0.00306823, 0.00332023, 0.00374023", \
            "0.00313667, 0.00321507, 0.00326967, 0.00335997, 0.00351117, 0.00376317, 0.00418317", \
            "0.0040388, 0.0041172, 0.0041718, 0.0042621, 0.0044133, 0.0046653, 0.0050853", \
            "0.00589942, 0.00597782, 0.00603242, 0.00612272, 0.00627392, 0.00652592, 0.00694592", \
            "0.00985293, 0.00993133, 0.00998593, 0.0100762, 0.0102274, 0.0104794, 0.0108994" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00452;
    }
  }
  cell (corvane_tap) {
    area : 2.6208;
  }
}
