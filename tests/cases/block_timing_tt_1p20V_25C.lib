/* block_timing_tt_1p20V_25C: corvane_buf_8 and corvane_a21oi_1 of the Corvane tt_1p20V_25C library with their timing tables unchanged and every power group removed. */
library (block_timing_tt_1p20V_25C) {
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
  default_max_transition : 2.5074;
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
  lu_table_template (delay_11x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.03003, 0.04848, 0.07827, 0.1264, 0.204, 0.3294, 0.5471, 0.9088, 1.51, 2.5074");
    index_2 ("0.001, 0.001815, 0.003293, 0.005976, 0.01084, 0.01968, 0.03571, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (corvane_buf_8) {
    area : 34.0704;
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
      capacitance : 0.00699437;
      rise_capacitance : 0.0069935;
      fall_capacitance : 0.00699525;
      max_transition : 2.5074;
    }
    pin (X) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "A";
      max_capacitance : 2.4;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_11x11) {
          index_1 ("0.0186, 0.03003, 0.04848, 0.07827, 0.1264, 0.204, 0.3294, 0.5471, 0.9088, 1.51, 2.5074");
          index_2 ("0.001, 0.002184, 0.004772, 0.01042, 0.02277, 0.04974, 0.1086, 0.2373, 0.5184, 1.115, 2.4");
          values ( \
            "0.0570964, 0.0579096, 0.0595713, 0.0628041, 0.0688204, 0.0799143, 0.101453, 0.146399, 0.243514, 0.448935, 0.891088", \
            "0.0621234, 0.0629365, 0.0645976, 0.0678284, 0.0738374, 0.0849168, 0.106453, 0.151414, 0.248523, 0.453957, 0.896111", \
            "0.0703563, 0.0711682, 0.0728264, 0.0760494, 0.0820403, 0.0930922, 0.114616, 0.159606, 0.256741, 0.462191, 0.904348", \
            "0.0837825, 0.0845883, 0.0862345, 0.0894365, 0.0953959, 0.10641, 0.127912, 0.172933, 0.270089, 0.475578, 0.917763", \
            "0.104387, 0.105227, 0.106941, 0.110216, 0.116214, 0.127205, 0.148635, 0.193611, 0.290748, 0.496205, 0.93841", \
            "0.131021, 0.131984, 0.133942, 0.137689, 0.144383, 0.155995, 0.177574, 0.222283, 0.319348, 0.524755, 0.96695", \
            "0.164222, 0.165323, 0.16758, 0.171928, 0.179651, 0.192504, 0.214796, 0.259488, 0.356125, 0.561356, 1.00334", \
            "0.207675, 0.20892, 0.211501, 0.216559, 0.225681, 0.240631, 0.264699, 0.309545, 0.405796, 0.610622, 1.05207", \
            "0.261355, 0.262723, 0.265596, 0.27135, 0.282018, 0.299774, 0.327205, 0.373345, 0.468845, 0.673132, 1.11403", \
            "0.327651, 0.329115, 0.332231, 0.338614, 0.350829, 0.37185, 0.404354, 0.454443, 0.549613, 0.752789, 1.19326", \
            "0.409425, 0.410964, 0.414276, 0.42119, 0.434879, 0.459386, 0.498419, 0.556392, 0.653888, 0.856067, 1.29568" \
          );
        }
        rise_transition (delay_11x11) {
          index_1 ("0.0186, 0.03003, 0.04848, 0.07827, 0.1264, 0.204, 0.3294, 0.5471, 0.9088, 1.51, 2.5074");
          index_2 ("0.001, 0.002184, 0.004772, 0.01042, 0.02277, 0.04974, 0.1086, 0.2373, 0.5184, 1.115, 2.4");
          values ( \
            "0.0164868, 0.0170292, 0.0181964, 0.020684, 0.0260668, 0.0381712, 0.0660716, 0.12945, 0.269611, 0.567584, 1.20947", \
            "0.0164873, 0.0170305, 0.0181983, 0.020685, 0.0260732, 0.0381792, 0.0660749, 0.12945, 0.269614, 0.56759, 1.2095", \
            "0.0164898, 0.0170352, 0.0182051, 0.020699, 0.0260937, 0.0382022, 0.0660857, 0.129452, 0.269611, 0.567577, 1.2095", \
            "0.0165814, 0.0171314, 0.0183063, 0.0208032, 0.0261916, 0.0382679, 0.0661069, 0.129455, 0.269617, 0.567593, 1.20948", \
            "0.0186547, 0.0191203, 0.0201302, 0.0223284, 0.0272627, 0.0388087, 0.0662859, 0.129479, 0.269615, 0.567576, 1.20946", \
            "0.0235422, 0.0240174, 0.0250282, 0.0271291, 0.0315938, 0.0419638, 0.0677311, 0.129787, 0.269624, 0.56759, 1.20949", \
            "0.0303417, 0.0308392, 0.0318981, 0.0340761, 0.0384248, 0.0478145, 0.071485, 0.131299, 0.269982, 0.567587, 1.20947", \
            "0.0402279, 0.0407418, 0.0418615, 0.0442147, 0.0488208, 0.0577152, 0.0786589, 0.134838, 0.271276, 0.568026, 1.2095", \
            "0.0536862, 0.0541967, 0.0553405, 0.0578433, 0.0629456, 0.0722601, 0.0910769, 0.14168, 0.273979, 0.569284, 1.20996", \
            "0.0720274, 0.0725082, 0.073631, 0.0762011, 0.0817491, 0.0922252, 0.110796, 0.155024, 0.279421, 0.57167, 1.21117", \
            "0.0971825, 0.0976218, 0.0987069, 0.101257, 0.107112, 0.118956, 0.139474, 0.17941, 0.292, 0.576685, 1.21384" \
          );
        }
        cell_fall (delay_11x11) {
          index_1 ("0.0186, 0.03003, 0.04848, 0.07827, 0.1264, 0.204, 0.3294, 0.5471, 0.9088, 1.51, 2.5074");
          index_2 ("0.001, 0.002184, 0.004772, 0.01042, 0.02277, 0.04974, 0.1086, 0.2373, 0.5184, 1.115, 2.4");
          values ( \
            "0.0663489, 0.0672115, 0.0689759, 0.0723976, 0.0786475, 0.0895873, 0.109021, 0.146334, 0.224229, 0.38801, 0.74012", \
            "0.0710799, 0.0719418, 0.0737046, 0.0771222, 0.0833633, 0.0942946, 0.113736, 0.151084, 0.228937, 0.392747, 0.744833", \
            "0.0788803, 0.079741, 0.0815009, 0.0849108, 0.0911355, 0.102049, 0.121495, 0.158877, 0.236725, 0.400546, 0.752619", \
            "0.0916571, 0.0925137, 0.0942652, 0.0976587, 0.103859, 0.114751, 0.134204, 0.171632, 0.249585, 0.413368, 0.765478", \
            "0.111831, 0.112682, 0.114424, 0.117805, 0.123991, 0.13488, 0.154349, 0.191814, 0.269811, 0.433487, 0.785581", \
            "0.138494, 0.139444, 0.141386, 0.145133, 0.151866, 0.163343, 0.183188, 0.220651, 0.298595, 0.46237, 0.8143", \
            "0.171001, 0.172059, 0.174236, 0.178465, 0.186053, 0.198693, 0.219681, 0.257879, 0.335706, 0.499248, 0.850831", \
            "0.212258, 0.213436, 0.21588, 0.220693, 0.229441, 0.2439, 0.266848, 0.306225, 0.384301, 0.547532, 0.898456", \
            "0.261221, 0.26251, 0.265211, 0.270623, 0.280674, 0.297518, 0.323567, 0.365296, 0.443721, 0.606586, 0.95729", \
            "0.318749, 0.320133, 0.32307, 0.329057, 0.340474, 0.360123, 0.39059, 0.436749, 0.516792, 0.678936, 1.02942", \
            "0.385216, 0.386685, 0.389826, 0.396353, 0.409141, 0.431896, 0.468063, 0.521549, 0.606452, 0.768985, 1.11859" \
          );
        }
        fall_transition (delay_11x11) {
          index_1 ("0.0186, 0.03003, 0.04848, 0.07827, 0.1264, 0.204, 0.3294, 0.5471, 0.9088, 1.51, 2.5074");
          index_2 ("0.001, 0.002184, 0.004772, 0.01042, 0.02277, 0.04974, 0.1086, 0.2373, 0.5184, 1.115, 2.4");
          values ( \
            "0.0192478, 0.0197594, 0.0208434, 0.0230848, 0.0276669, 0.0371562, 0.0575735, 0.103289, 0.206151, 0.427118, 0.903837", \
            "0.0192479, 0.0197601, 0.0208437, 0.0230874, 0.0276738, 0.0371672, 0.0575798, 0.103287, 0.206155, 0.427121, 0.903797", \
            "0.0192507, 0.0197632, 0.0208493, 0.0230984, 0.0276946, 0.0371922, 0.0575928, 0.103295, 0.206146, 0.427117, 0.903848", \
            "0.0192817, 0.0197985, 0.0208934, 0.0231558, 0.0277636, 0.0372572, 0.0576317, 0.103297, 0.206147, 0.42712, 0.903848", \
            "0.0204472, 0.0209158, 0.0219186, 0.0240199, 0.0283995, 0.0376707, 0.0578414, 0.103375, 0.206164, 0.427098, 0.903814", \
            "0.025407, 0.0258456, 0.0267754, 0.028707, 0.0326523, 0.0409684, 0.0597618, 0.104049, 0.206262, 0.427126, 0.903796", \
            "0.0325169, 0.0329475, 0.0338728, 0.0357927, 0.0396255, 0.0474106, 0.064937, 0.10713, 0.207272, 0.427174, 0.903854", \
            "0.0429263, 0.0433448, 0.0442683, 0.0462382, 0.0501521, 0.0576233, 0.0735772, 0.112958, 0.21032, 0.428274, 0.903874", \
            "0.0569631, 0.0573664, 0.0582803, 0.0602899, 0.06444, 0.0721443, 0.0869589, 0.122562, 0.215344, 0.430806, 0.905037", \
            "0.0758404, 0.0762167, 0.0771, 0.079119, 0.0835115, 0.0919448, 0.106761, 0.138676, 0.224408, 0.43486, 0.907341", \
            "0.1014, 0.101752, 0.102615, 0.104631, 0.109237, 0.118595, 0.134838, 0.164906, 0.241982, 0.443382, 0.91147" \
          );
        }
      }
    }
  }
  cell (corvane_a21oi_1) {
    area : 15.7248;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    pin (A1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00363801;
      rise_capacitance : 0.00359465;
      fall_capacitance : 0.00368137;
      max_transition : 2.5074;
    }
    pin (A2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0032866;
      rise_capacitance : 0.00327872;
      fall_capacitance : 0.00329447;
      max_transition : 2.5074;
    }
    pin (B1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00378174;
      rise_capacitance : 0.00377962;
      fall_capacitance : 0.00378386;
      max_transition : 2.5074;
    }
    pin (Y) {
      direction : output;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      function : "!((A1&A2)|B1)";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_11x11) {
          index_1 ("0.0186, 0.03003, 0.04848, 0.07827, 0.1264, 0.204, 0.3294, 0.5471, 0.9088, 1.51, 2.5074");
          index_2 ("0.001, 0.001815, 0.003293, 0.005976, 0.01084, 0.01968, 0.03571, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.045029, 0.0499609, 0.0587756, 0.074534, 0.102757, 0.153674, 0.24573, 0.412572, 0.660227, 1.07291, 1.76069", \
            "0.0494077, 0.0543378, 0.0631748, 0.0790014, 0.107329, 0.158359, 0.25046, 0.417356, 0.665034, 1.07776, 1.76555", \
            "0.0561644, 0.061059, 0.0698708, 0.0857112, 0.114119, 0.165277, 0.257513, 0.424433, 0.672164, 1.08492, 1.77273", \
            "0.0661737, 0.0711333, 0.0799144, 0.0957107, 0.124132, 0.175382, 0.267767, 0.434826, 0.682593, 1.09539, 1.78324", \
            "0.0782869, 0.0842561, 0.0943738, 0.1111, 0.139512, 0.190804, 0.283301, 0.450541, 0.698424, 1.11131, 1.79919", \
            "0.0925418, 0.0998579, 0.112024, 0.131791, 0.163439, 0.215139, 0.30774, 0.475129, 0.723175, 1.13616, 1.8243", \
            "0.108043, 0.117433, 0.132812, 0.157189, 0.194914, 0.253303, 0.34698, 0.514552, 0.762755, 1.17589, 1.86409", \
            "0.124526, 0.136979, 0.157188, 0.188735, 0.236287, 0.307072, 0.413447, 0.582935, 0.831381, 1.24469, 1.93297", \
            "0.140831, 0.157159, 0.183564, 0.224554, 0.285699, 0.37475, 0.503613, 0.694706, 0.945468, 1.35912, 2.04756", \
            "0.159395, 0.180051, 0.213559, 0.265766, 0.343805, 0.457056, 0.618157, 0.848605, 1.13123, 1.54943, 2.23829", \
            "0.180803, 0.206585, 0.248496, 0.31399, 0.412297, 0.55549, 0.758872, 1.04524, 1.38525, 1.85786, 2.55485" \
          );
        }
        rise_transition (delay_11x11) {
          index_1 ("0.0186, 0.03003, 0.04848, 0.07827, 0.1264, 0.204, 0.3294, 0.5471, 0.9088, 1.51, 2.5074");
          index_2 ("0.001, 0.001815, 0.003293, 0.005976, 0.01084, 0.01968, 0.03571, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0306538, 0.0371932, 0.0490501, 0.0705722, 0.109554, 0.18036, 0.308725, 0.541659, 0.887562, 1.46406, 2.42489", \
            "0.0306709, 0.0372033, 0.0490567, 0.0705725, 0.109552, 0.18036, 0.308728, 0.541652, 0.887553, 1.46406, 2.42489", \
            "0.0308319, 0.0372889, 0.0490853, 0.070577, 0.109553, 0.180361, 0.308727, 0.541653, 0.887564, 1.46406, 2.42489", \
            "0.0332259, 0.0391457, 0.0501794, 0.0707944, 0.109561, 0.180359, 0.308725, 0.541658, 0.88756, 1.46406, 2.42489", \
            "0.0397554, 0.0454379, 0.0553872, 0.0745451, 0.111039, 0.180375, 0.308724, 0.541654, 0.887555, 1.46406, 2.42489", \
            "0.0497745, 0.0560065, 0.0668411, 0.0853447, 0.118631, 0.183816, 0.308762, 0.541658, 0.887559, 1.46405, 2.42488", \
            "0.0657054, 0.0726526, 0.0845124, 0.104489, 0.138063, 0.19737, 0.31473, 0.541682, 0.887558, 1.46407, 2.4249", \
            "0.0920454, 0.100017, 0.113494, 0.135778, 0.172206, 0.232574, 0.339026, 0.551521, 0.887871, 1.46407, 2.4249", \
            "0.132434, 0.141574, 0.157091, 0.182677, 0.223897, 0.290128, 0.398461, 0.591383, 0.90613, 1.4649, 2.42491", \
            "0.188953, 0.200021, 0.218802, 0.249586, 0.298406, 0.374831, 0.49481, 0.689538, 0.97489, 1.49707, 2.42669", \
            "0.263558, 0.27757, 0.301454, 0.340523, 0.401493, 0.494162, 0.634327, 0.85088, 1.13925, 1.61334, 2.48161" \
          );
        }
        cell_fall (delay_11x11) {
          index_1 ("0.0186, 0.03003, 0.04848, 0.07827, 0.1264, 0.204, 0.3294, 0.5471, 0.9088, 1.51, 2.5074");
          index_2 ("0.001, 0.001815, 0.003293, 0.005976, 0.01084, 0.01968, 0.03571, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0354567, 0.0391542, 0.0456815, 0.0572019, 0.0775958, 0.11406, 0.179583, 0.29808, 0.473748, 0.766231, 1.25355", \
            "0.0396667, 0.0433812, 0.0499411, 0.0615094, 0.0819608, 0.118486, 0.184052, 0.302441, 0.478116, 0.770612, 1.25793", \
            "0.046777, 0.0504626, 0.057018, 0.0686128, 0.0891135, 0.1257, 0.191335, 0.309782, 0.485259, 0.777759, 1.26509", \
            "0.0581707, 0.0622064, 0.0688076, 0.0803306, 0.100832, 0.137452, 0.203141, 0.321666, 0.497203, 0.789402, 1.27669", \
            "0.0727053, 0.0778167, 0.0861962, 0.099408, 0.120062, 0.156632, 0.222318, 0.340881, 0.516494, 0.808777, 1.2955", \
            "0.0906444, 0.0971605, 0.107864, 0.124717, 0.150119, 0.187922, 0.253468, 0.371968, 0.547591, 0.839966, 1.32687", \
            "0.112522, 0.120806, 0.134463, 0.156069, 0.188667, 0.236011, 0.304286, 0.422496, 0.597981, 0.890323, 1.37734", \
            "0.140788, 0.151364, 0.168886, 0.196791, 0.239218, 0.301036, 0.387851, 0.510942, 0.685928, 0.977967, 1.46488", \
            "0.175509, 0.188891, 0.21114, 0.246782, 0.301433, 0.381874, 0.49537, 0.65133, 0.8332, 1.12433, 1.61066", \
            "0.218257, 0.235102, 0.263168, 0.308293, 0.377895, 0.481314, 0.628998, 0.833004, 1.06454, 1.36944, 1.85417", \
            "0.271007, 0.292086, 0.327309, 0.384108, 0.472024, 0.603469, 0.793113, 1.05861, 1.36148, 1.75123, 2.26112" \
          );
        }
        fall_transition (delay_11x11) {
          index_1 ("0.0186, 0.03003, 0.04848, 0.07827, 0.1264, 0.204, 0.3294, 0.5471, 0.9088, 1.51, 2.5074");
          index_2 ("0.001, 0.001815, 0.003293, 0.005976, 0.01084, 0.01968, 0.03571, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0279718, 0.0324575, 0.0405496, 0.0551756, 0.0816311, 0.129629, 0.216555, 0.374186, 0.608119, 0.997898, 1.64736", \
            "0.0278623, 0.0324069, 0.0405385, 0.0551783, 0.0816292, 0.129628, 0.21656, 0.374186, 0.608127, 0.997906, 1.64737", \
            "0.0291296, 0.0331969, 0.040798, 0.055177, 0.0816391, 0.129629, 0.216561, 0.374179, 0.608127, 0.997888, 1.64737", \
            "0.0342119, 0.0376327, 0.0442111, 0.0570065, 0.0819046, 0.129634, 0.216563, 0.374186, 0.608133, 0.997904, 1.64738", \
            "0.0443015, 0.0479389, 0.0538777, 0.0645836, 0.0864086, 0.130486, 0.216566, 0.374184, 0.608135, 0.997911, 1.64738", \
            "0.0583397, 0.0628351, 0.0701495, 0.0817566, 0.100428, 0.138739, 0.217995, 0.374186, 0.608133, 0.997909, 1.64738", \
            "0.0775207, 0.083306, 0.0926259, 0.107072, 0.128824, 0.162515, 0.231343, 0.375853, 0.608139, 0.99791, 1.64738", \
            "0.105069, 0.11273, 0.125042, 0.14397, 0.171864, 0.212221, 0.272928, 0.397817, 0.611743, 0.997918, 1.64739", \
            "0.142815, 0.15296, 0.169261, 0.194322, 0.23107, 0.283212, 0.356245, 0.465731, 0.650524, 1.00482, 1.6474", \
            "0.195146, 0.208545, 0.230077, 0.263168, 0.311746, 0.380527, 0.475116, 0.605338, 0.76623, 1.07147, 1.65976", \
            "0.268934, 0.286557, 0.314871, 0.358386, 0.422265, 0.5129, 0.637564, 0.806008, 0.998144, 1.26596, 1.77227" \
          );
        }
      }
      timing () {
        related_pin : "A2";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_11x11) {
          index_1 ("0.0186, 0.03003, 0.04848, 0.07827, 0.1264, 0.204, 0.3294, 0.5471, 0.9088, 1.51, 2.5074");
          index_2 ("0.001, 0.001815, 0.003293, 0.005976, 0.01084, 0.01968, 0.03571, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0511425, 0.0560211, 0.0647668, 0.0804595, 0.108643, 0.159554, 0.251637, 0.418519, 0.666207, 1.07891, 1.76671", \
            "0.0557274, 0.0606197, 0.0693917, 0.0851263, 0.113363, 0.164333, 0.256403, 0.423303, 0.671007, 1.08374, 1.77154", \
            "0.062648, 0.0675403, 0.0763213, 0.0920832, 0.120372, 0.171411, 0.263552, 0.430424, 0.678135, 1.09089, 1.7787", \
            "0.0728997, 0.0777919, 0.0865644, 0.102329, 0.130647, 0.181742, 0.273977, 0.440928, 0.688639, 1.10141, 1.78924", \
            "0.0865224, 0.0921401, 0.101781, 0.117947, 0.146291, 0.197434, 0.28974, 0.456807, 0.704578, 1.11738, 1.80525", \
            "0.102942, 0.109683, 0.121084, 0.139956, 0.170673, 0.222047, 0.314449, 0.48161, 0.729484, 1.14234, 1.83038", \
            "0.121713, 0.13021, 0.144386, 0.167353, 0.20366, 0.260782, 0.353973, 0.521298, 0.769281, 1.18223, 1.87029", \
            "0.143008, 0.15415, 0.172588, 0.202018, 0.24739, 0.316237, 0.421073, 0.589983, 0.838188, 1.25127, 1.93934", \
            "0.165722, 0.180223, 0.204162, 0.242203, 0.300243, 0.386421, 0.512966, 0.70235, 0.952585, 1.36596, 2.05415", \
            "0.192763, 0.21103, 0.241282, 0.289517, 0.3633, 0.472487, 0.630146, 0.858001, 1.13904, 1.55659, 2.24517", \
            "0.225977, 0.248725, 0.286434, 0.346715, 0.43925, 0.576731, 0.775072, 1.05744, 1.39496, 1.86582, 2.56208" \
          );
        }
        rise_transition (delay_11x11) {
          index_1 ("0.0186, 0.03003, 0.04848, 0.07827, 0.1264, 0.204, 0.3294, 0.5471, 0.9088, 1.51, 2.5074");
          index_2 ("0.001, 0.001815, 0.003293, 0.005976, 0.01084, 0.01968, 0.03571, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0366381, 0.0432341, 0.0551726, 0.07679, 0.115891, 0.186834, 0.315352, 0.548442, 0.894488, 1.47114, 2.43212", \
            "0.0366443, 0.0432364, 0.0551756, 0.076792, 0.115891, 0.186835, 0.315353, 0.548447, 0.894488, 1.47114, 2.43212", \
            "0.0367003, 0.0432708, 0.0551879, 0.0767944, 0.115888, 0.186833, 0.315352, 0.548447, 0.894488, 1.47114, 2.43213", \
            "0.0383459, 0.0445209, 0.0558735, 0.0768971, 0.115893, 0.186836, 0.315351, 0.548447, 0.894485, 1.47114, 2.43213", \
            "0.0440928, 0.0497584, 0.0602738, 0.0800002, 0.117035, 0.186842, 0.315354, 0.548446, 0.89449, 1.47114, 2.43213", \
            "0.0541584, 0.0603577, 0.0711589, 0.0896903, 0.123925, 0.189845, 0.315375, 0.548449, 0.894497, 1.47114, 2.43213", \
            "0.0702072, 0.0770617, 0.0888145, 0.108712, 0.142304, 0.202651, 0.320888, 0.548462, 0.894494, 1.47115, 2.43212", \
            "0.0964874, 0.104416, 0.117799, 0.139975, 0.176357, 0.236818, 0.344376, 0.557847, 0.894755, 1.47115, 2.43212", \
            "0.135561, 0.14499, 0.160801, 0.186636, 0.227973, 0.294268, 0.402758, 0.596907, 0.912553, 1.47193, 2.43212", \
            "0.188994, 0.200773, 0.220432, 0.252156, 0.30181, 0.378705, 0.498942, 0.693923, 0.980476, 1.50362, 2.43384", \
            "0.258613, 0.273811, 0.29913, 0.339755, 0.402362, 0.496593, 0.637822, 0.854942, 1.14366, 1.61901, 2.48831" \
          );
        }
        cell_fall (delay_11x11) {
          index_1 ("0.0186, 0.03003, 0.04848, 0.07827, 0.1264, 0.204, 0.3294, 0.5471, 0.9088, 1.51, 2.5074");
          index_2 ("0.001, 0.001815, 0.003293, 0.005976, 0.01084, 0.01968, 0.03571, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0393373, 0.0429968, 0.0494763, 0.060943, 0.0812883, 0.117751, 0.183325, 0.301812, 0.477455, 0.76995, 1.25726", \
            "0.0437123, 0.0473897, 0.0538954, 0.0654002, 0.0857924, 0.122278, 0.187852, 0.306358, 0.482004, 0.774504, 1.26182", \
            "0.0504885, 0.0541722, 0.0606994, 0.0722395, 0.0926755, 0.129211, 0.194823, 0.313358, 0.489014, 0.781531, 1.26885", \
            "0.061035, 0.064924, 0.0715096, 0.0830846, 0.103579, 0.140171, 0.205844, 0.324406, 0.500145, 0.792723, 1.28006", \
            "0.0752268, 0.0798168, 0.0875414, 0.100255, 0.121079, 0.157775, 0.223524, 0.342152, 0.5179, 0.810578, 1.2981", \
            "0.0933989, 0.099102, 0.108578, 0.123868, 0.147978, 0.186066, 0.251981, 0.370704, 0.546486, 0.839149, 1.32672", \
            "0.115731, 0.123084, 0.135204, 0.154461, 0.184043, 0.228934, 0.297874, 0.416818, 0.592703, 0.885367, 1.37287", \
            "0.144245, 0.153952, 0.169936, 0.195202, 0.233443, 0.289754, 0.372203, 0.496754, 0.672913, 0.965714, 1.4532", \
            "0.179272, 0.191863, 0.212694, 0.24576, 0.295848, 0.368848, 0.472591, 0.62139, 0.805944, 1.09917, 1.58685", \
            "0.223532, 0.239552, 0.266188, 0.308751, 0.373749, 0.468961, 0.603311, 0.790295, 1.01136, 1.32054, 1.80889", \
            "0.27906, 0.2994, 0.333249, 0.387564, 0.470954, 0.594066, 0.768831, 1.01044, 1.28816, 1.65965, 2.17642" \
          );
        }
        fall_transition (delay_11x11) {
          index_1 ("0.0186, 0.03003, 0.04848, 0.07827, 0.1264, 0.204, 0.3294, 0.5471, 0.9088, 1.51, 2.5074");
          index_2 ("0.001, 0.001815, 0.003293, 0.005976, 0.01084, 0.01968, 0.03571, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0279606, 0.0324399, 0.0405377, 0.055174, 0.0816296, 0.129628, 0.216561, 0.374184, 0.608133, 0.997908, 1.64737", \
            "0.027918, 0.0324267, 0.0405351, 0.0551749, 0.0816287, 0.129629, 0.216556, 0.374181, 0.608121, 0.997898, 1.64734", \
            "0.0283447, 0.0326638, 0.0405687, 0.0551722, 0.081633, 0.129625, 0.216562, 0.374187, 0.608134, 0.997908, 1.64738", \
            "0.0310795, 0.0350476, 0.0424105, 0.0561254, 0.0817661, 0.129632, 0.21656, 0.374187, 0.608133, 0.997886, 1.64738", \
            "0.0377453, 0.0416424, 0.0484013, 0.0607983, 0.0845943, 0.130245, 0.216568, 0.374184, 0.608132, 0.997888, 1.64739", \
            "0.048579, 0.0528374, 0.0601363, 0.0725477, 0.0939945, 0.135836, 0.217754, 0.374188, 0.608129, 0.997909, 1.64737", \
            "0.0652923, 0.0701903, 0.0784298, 0.0920464, 0.114496, 0.152581, 0.227262, 0.375797, 0.60813, 0.997895, 1.64739", \
            "0.0914236, 0.0974639, 0.107432, 0.123467, 0.148793, 0.189435, 0.257384, 0.391974, 0.611625, 0.997909, 1.64739", \
            "0.128245, 0.136117, 0.148969, 0.169182, 0.199954, 0.246714, 0.319803, 0.441925, 0.640559, 1.00461, 1.64737", \
            "0.177907, 0.188546, 0.205817, 0.232658, 0.272558, 0.330594, 0.415617, 0.546744, 0.726442, 1.05468, 1.65939", \
            "0.245255, 0.259561, 0.282817, 0.318927, 0.372267, 0.448194, 0.554592, 0.707401, 0.901212, 1.19979, 1.74426" \
          );
        }
      }
      timing () {
        related_pin : "B1";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_11x11) {
          index_1 ("0.0186, 0.03003, 0.04848, 0.07827, 0.1264, 0.204, 0.3294, 0.5471, 0.9088, 1.51, 2.5074");
          index_2 ("0.001, 0.001815, 0.003293, 0.005976, 0.01084, 0.01968, 0.03571, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0424605, 0.0475378, 0.0565802, 0.0726596, 0.101264, 0.152547, 0.244885, 0.411953, 0.659737, 1.07251, 1.76034", \
            "0.0460699, 0.0511136, 0.0601343, 0.0762344, 0.104925, 0.15635, 0.248793, 0.415927, 0.663771, 1.07658, 1.76444", \
            "0.0524963, 0.0574677, 0.0664015, 0.0824329, 0.111124, 0.162642, 0.255242, 0.422439, 0.670362, 1.08324, 1.77114", \
            "0.0635674, 0.0684492, 0.0771695, 0.0930311, 0.121587, 0.173079, 0.265771, 0.433132, 0.681088, 1.09404, 1.782", \
            "0.0772013, 0.083684, 0.0943081, 0.110889, 0.139152, 0.190425, 0.283053, 0.450498, 0.698541, 1.11153, 1.79956", \
            "0.0934613, 0.101664, 0.115112, 0.136281, 0.168251, 0.219139, 0.311445, 0.478772, 0.726857, 1.13986, 1.82789", \
            "0.112614, 0.122894, 0.139848, 0.166666, 0.207153, 0.266202, 0.358196, 0.525049, 0.772945, 1.18591, 1.87391", \
            "0.136755, 0.149571, 0.17086, 0.204889, 0.256803, 0.332734, 0.440163, 0.606571, 0.85379, 1.26636, 1.95414", \
            "0.16588, 0.181705, 0.208071, 0.250494, 0.316012, 0.413216, 0.551436, 0.743477, 0.989759, 1.40121, 2.08826", \
            "0.200953, 0.220447, 0.252958, 0.305404, 0.386849, 0.50923, 0.686112, 0.93323, 1.21727, 1.62774, 2.31293", \
            "0.242795, 0.266754, 0.306775, 0.37143, 0.472054, 0.624017, 0.846559, 1.16288, 1.52838, 2.00509, 2.68925" \
          );
        }
        rise_transition (delay_11x11) {
          index_1 ("0.0186, 0.03003, 0.04848, 0.07827, 0.1264, 0.204, 0.3294, 0.5471, 0.9088, 1.51, 2.5074");
          index_2 ("0.001, 0.001815, 0.003293, 0.005976, 0.01084, 0.01968, 0.03571, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0365954, 0.0432095, 0.0551664, 0.0767889, 0.11589, 0.186835, 0.315353, 0.548445, 0.894493, 1.47113, 2.43211", \
            "0.0365458, 0.0431871, 0.0551572, 0.0767878, 0.115891, 0.186834, 0.315353, 0.548447, 0.894493, 1.47114, 2.43212", \
            "0.0372141, 0.0433542, 0.0550304, 0.0767735, 0.115891, 0.186834, 0.315354, 0.548447, 0.894494, 1.47114, 2.43212", \
            "0.042303, 0.0476369, 0.0578279, 0.0775322, 0.115864, 0.186836, 0.315355, 0.548445, 0.894487, 1.47114, 2.43212", \
            "0.0536655, 0.0585348, 0.0671035, 0.0842463, 0.118553, 0.186796, 0.315355, 0.548448, 0.894492, 1.47113, 2.4321", \
            "0.0678426, 0.0742822, 0.0848498, 0.101158, 0.130841, 0.192046, 0.315331, 0.548449, 0.894497, 1.47114, 2.43212", \
            "0.0868638, 0.0948778, 0.107895, 0.128288, 0.159316, 0.212453, 0.323391, 0.548448, 0.894497, 1.47113, 2.43211", \
            "0.113594, 0.123745, 0.140301, 0.166156, 0.204896, 0.262146, 0.35836, 0.560549, 0.894496, 1.47115, 2.43211", \
            "0.150352, 0.162994, 0.183723, 0.216446, 0.265784, 0.337464, 0.44048, 0.61648, 0.916751, 1.47118, 2.43213", \
            "0.20238, 0.218095, 0.243825, 0.284533, 0.346631, 0.437984, 0.567331, 0.750632, 1.01212, 1.51022, 2.43229", \
            "0.277609, 0.297141, 0.329083, 0.379548, 0.456587, 0.571203, 0.736032, 0.966091, 1.23629, 1.6706, 2.49877" \
          );
        }
        cell_fall (delay_11x11) {
          index_1 ("0.0186, 0.03003, 0.04848, 0.07827, 0.1264, 0.204, 0.3294, 0.5471, 0.9088, 1.51, 2.5074");
          index_2 ("0.001, 0.001815, 0.003293, 0.005976, 0.01084, 0.01968, 0.03571, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0205724, 0.0225204, 0.0259734, 0.0320848, 0.0429403, 0.0624438, 0.0976493, 0.161522, 0.256355, 0.414326, 0.677558", \
            "0.0256174, 0.027556, 0.0310108, 0.0371489, 0.0480606, 0.0676342, 0.102873, 0.166655, 0.261477, 0.419457, 0.682704", \
            "0.0323513, 0.0350117, 0.0391634, 0.0454015, 0.0563427, 0.0759748, 0.111285, 0.175109, 0.269762, 0.42771, 0.69095", \
            "0.040627, 0.0442091, 0.0497996, 0.0580811, 0.0698108, 0.0894627, 0.124836, 0.188741, 0.283425, 0.441119, 0.704251", \
            "0.0507054, 0.0555111, 0.0630329, 0.0741877, 0.0898937, 0.111382, 0.14676, 0.21072, 0.305496, 0.463194, 0.725914", \
            "0.0627458, 0.06913, 0.0791738, 0.0941471, 0.115273, 0.143928, 0.182251, 0.24619, 0.341001, 0.498839, 0.76154", \
            "0.0769412, 0.0853135, 0.0985673, 0.118488, 0.146807, 0.185311, 0.235994, 0.303696, 0.398451, 0.556307, 0.819203", \
            "0.0944215, 0.105418, 0.122941, 0.149513, 0.187714, 0.240173, 0.309381, 0.398959, 0.498453, 0.656163, 0.919062", \
            "0.114344, 0.128602, 0.151447, 0.186387, 0.237174, 0.307844, 0.402106, 0.524296, 0.656028, 0.822512, 1.0851", \
            "0.137025, 0.155224, 0.184505, 0.229578, 0.295857, 0.389701, 0.516705, 0.683181, 0.862809, 1.08376, 1.36179", \
            "0.161668, 0.184692, 0.221952, 0.279701, 0.365238, 0.487235, 0.65525, 0.879692, 1.12436, 1.42546, 1.79474" \
          );
        }
        fall_transition (delay_11x11) {
          index_1 ("0.0186, 0.03003, 0.04848, 0.07827, 0.1264, 0.204, 0.3294, 0.5471, 0.9088, 1.51, 2.5074");
          index_2 ("0.001, 0.001815, 0.003293, 0.005976, 0.01084, 0.01968, 0.03571, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0133594, 0.0161227, 0.02102, 0.0295212, 0.0442338, 0.0704623, 0.117997, 0.204308, 0.332505, 0.546223, 0.902439", \
            "0.0149003, 0.0171667, 0.0214655, 0.0295185, 0.0442332, 0.0704713, 0.117994, 0.204298, 0.332507, 0.546214, 0.902427", \
            "0.0194766, 0.0209793, 0.0243706, 0.0312061, 0.0445213, 0.0704673, 0.117996, 0.204304, 0.332506, 0.546234, 0.902439", \
            "0.0280579, 0.0295211, 0.0320123, 0.0368945, 0.0479517, 0.0711991, 0.117996, 0.204312, 0.332517, 0.5462, 0.902434", \
            "0.0395942, 0.0413823, 0.0444351, 0.0494663, 0.0578379, 0.0770471, 0.119125, 0.204312, 0.332522, 0.546234, 0.902441", \
            "0.0550501, 0.0574227, 0.0614042, 0.0677955, 0.0776614, 0.0931524, 0.128218, 0.2056, 0.332527, 0.546239, 0.902391", \
            "0.0760074, 0.0792383, 0.0846283, 0.0931899, 0.106076, 0.124886, 0.15358, 0.218865, 0.334637, 0.546243, 0.90245", \
            "0.106634, 0.111096, 0.118559, 0.130425, 0.148135, 0.173302, 0.208271, 0.261092, 0.358275, 0.550223, 0.902423", \
            "0.149634, 0.155742, 0.165995, 0.182365, 0.206871, 0.241527, 0.288417, 0.351632, 0.429731, 0.590562, 0.909537", \
            "0.210608, 0.218891, 0.232859, 0.255248, 0.288952, 0.336814, 0.401332, 0.486027, 0.58007, 0.710464, 0.977483", \
            "0.298126, 0.309165, 0.32794, 0.358235, 0.404199, 0.469866, 0.558838, 0.675181, 0.801157, 0.959702, 1.1774" \
          );
        }
      }
    }
  }
}
