/* block_timing_ss_1p08V_125C: corvane_buf_8 and corvane_a21oi_1 of the Corvane ss_1p08V_125C library with their timing tables unchanged and every power group removed. */
library (block_timing_ss_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  operating_conditions (ss_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : ss_1p08V_125C;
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
      capacitance : 0.00675102;
      rise_capacitance : 0.0067565;
      fall_capacitance : 0.00674555;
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
            "0.0885351, 0.0898098, 0.0924095, 0.0974577, 0.106832, 0.124113, 0.157744, 0.228062, 0.380111, 0.702089, 1.3949", \
            "0.0936411, 0.0949153, 0.0975152, 0.102562, 0.111931, 0.129204, 0.162843, 0.2332, 0.385205, 0.707194, 1.40003", \
            "0.101991, 0.103265, 0.105864, 0.110907, 0.120264, 0.137513, 0.171144, 0.241537, 0.393552, 0.715529, 1.40836", \
            "0.115676, 0.116948, 0.119542, 0.124572, 0.133901, 0.151108, 0.184715, 0.255146, 0.407215, 0.729164, 1.42202", \
            "0.138061, 0.139325, 0.141902, 0.146904, 0.156191, 0.173347, 0.206924, 0.277394, 0.429571, 0.751536, 1.44441", \
            "0.173092, 0.17439, 0.17702, 0.182076, 0.191388, 0.208502, 0.241984, 0.312406, 0.464602, 0.786501, 1.47937", \
            "0.219493, 0.221023, 0.224117, 0.229992, 0.240423, 0.258466, 0.292066, 0.362029, 0.514039, 0.836115, 1.52885", \
            "0.281534, 0.28336, 0.287072, 0.294136, 0.3065, 0.326827, 0.361774, 0.431665, 0.582843, 0.904422, 1.59696", \
            "0.359011, 0.361148, 0.365543, 0.37404, 0.389052, 0.413178, 0.451378, 0.521684, 0.672213, 0.992687, 1.6848", \
            "0.454631, 0.457051, 0.462095, 0.472071, 0.490183, 0.519578, 0.564021, 0.637038, 0.786411, 1.10588, 1.79681", \
            "0.57182, 0.574472, 0.580069, 0.591415, 0.612731, 0.648455, 0.702292, 0.783088, 0.932347, 1.24992, 1.93959" \
          );
        }
        rise_transition (delay_11x11) {
          index_1 ("0.0186, 0.03003, 0.04848, 0.07827, 0.1264, 0.204, 0.3294, 0.5471, 0.9088, 1.51, 2.5074");
          index_2 ("0.001, 0.002184, 0.004772, 0.01042, 0.02277, 0.04974, 0.1086, 0.2373, 0.5184, 1.115, 2.4");
          values ( \
            "0.0263097, 0.0271309, 0.0288988, 0.0326857, 0.0409321, 0.0595891, 0.102733, 0.200749, 0.417406, 0.877931, 1.87003", \
            "0.0263097, 0.0271316, 0.0289001, 0.0326871, 0.0409348, 0.0595945, 0.102736, 0.200752, 0.417406, 0.877934, 1.87003", \
            "0.0263099, 0.0271321, 0.0289007, 0.0326906, 0.0409451, 0.0596067, 0.102742, 0.200753, 0.417406, 0.877935, 1.87003", \
            "0.026316, 0.0271396, 0.0289133, 0.0327126, 0.0409792, 0.0596395, 0.102755, 0.200754, 0.417402, 0.877924, 1.87004", \
            "0.0264351, 0.027265, 0.0290457, 0.0328507, 0.0411071, 0.0597277, 0.102787, 0.200755, 0.417401, 0.87793, 1.87001", \
            "0.0292098, 0.0299079, 0.0314371, 0.0348049, 0.0424257, 0.0603837, 0.102996, 0.200785, 0.417402, 0.877933, 1.87004", \
            "0.0375676, 0.0382466, 0.0396954, 0.0427594, 0.0494289, 0.0652433, 0.105085, 0.201168, 0.417413, 0.877932, 1.87004", \
            "0.0501965, 0.0509247, 0.0524605, 0.055595, 0.0619273, 0.0759301, 0.111931, 0.203887, 0.418005, 0.87794, 1.87002", \
            "0.0678895, 0.0686805, 0.0703885, 0.0738717, 0.0805467, 0.093575, 0.124866, 0.210442, 0.420446, 0.878728, 1.87002", \
            "0.0922152, 0.0930394, 0.0948566, 0.0987571, 0.106391, 0.120053, 0.147737, 0.223527, 0.425812, 0.881124, 1.87084", \
            "0.125351, 0.126141, 0.127995, 0.132137, 0.140878, 0.156612, 0.18405, 0.249115, 0.436881, 0.886009, 1.87316" \
          );
        }
        cell_fall (delay_11x11) {
          index_1 ("0.0186, 0.03003, 0.04848, 0.07827, 0.1264, 0.204, 0.3294, 0.5471, 0.9088, 1.51, 2.5074");
          index_2 ("0.001, 0.002184, 0.004772, 0.01042, 0.02277, 0.04974, 0.1086, 0.2373, 0.5184, 1.115, 2.4");
          values ( \
            "0.0999542, 0.101315, 0.104096, 0.109491, 0.119379, 0.136833, 0.168317, 0.229915, 0.359839, 0.633641, 1.22236", \
            "0.104866, 0.106225, 0.109005, 0.114395, 0.124277, 0.141729, 0.173225, 0.234856, 0.364651, 0.638495, 1.22731", \
            "0.112941, 0.1143, 0.117077, 0.122461, 0.132328, 0.149764, 0.181266, 0.242929, 0.372777, 0.64649, 1.23533", \
            "0.126218, 0.127574, 0.130346, 0.135717, 0.145556, 0.162962, 0.194467, 0.25617, 0.386096, 0.659688, 1.24862", \
            "0.14794, 0.14929, 0.152047, 0.157392, 0.167193, 0.184566, 0.216078, 0.277839, 0.407869, 0.681645, 1.27047", \
            "0.182313, 0.183655, 0.1864, 0.191726, 0.201509, 0.218875, 0.250404, 0.312213, 0.442314, 0.716148, 1.30464", \
            "0.228861, 0.230381, 0.233474, 0.239403, 0.250031, 0.268252, 0.300202, 0.361902, 0.491879, 0.765776, 1.35426", \
            "0.289991, 0.29175, 0.295341, 0.302231, 0.314448, 0.334722, 0.368606, 0.431283, 0.560796, 0.834131, 1.42262", \
            "0.364293, 0.366318, 0.370487, 0.378575, 0.392995, 0.416479, 0.453666, 0.51812, 0.647824, 0.920371, 1.50817", \
            "0.452568, 0.454847, 0.459596, 0.468975, 0.48604, 0.513967, 0.556628, 0.624992, 0.754991, 1.02683, 1.6135", \
            "0.555565, 0.558061, 0.563334, 0.573967, 0.593866, 0.627234, 0.677859, 0.753895, 0.886276, 1.15672, 1.74237" \
          );
        }
        fall_transition (delay_11x11) {
          index_1 ("0.0186, 0.03003, 0.04848, 0.07827, 0.1264, 0.204, 0.3294, 0.5471, 0.9088, 1.51, 2.5074");
          index_2 ("0.001, 0.002184, 0.004772, 0.01042, 0.02277, 0.04974, 0.1086, 0.2373, 0.5184, 1.115, 2.4");
          values ( \
            "0.030196, 0.0310052, 0.032724, 0.0363058, 0.0437125, 0.0592608, 0.0931336, 0.169443, 0.340724, 0.707449, 1.49815", \
            "0.0301963, 0.0310055, 0.0327244, 0.0363072, 0.0437168, 0.0592655, 0.0931339, 0.169442, 0.340723, 0.707454, 1.49815", \
            "0.0301963, 0.031006, 0.0327264, 0.036312, 0.043729, 0.0592809, 0.093141, 0.169447, 0.340722, 0.707448, 1.49815", \
            "0.030201, 0.0310126, 0.0327365, 0.0363315, 0.0437633, 0.059319, 0.0931636, 0.169451, 0.340725, 0.707462, 1.49815", \
            "0.0302571, 0.0310748, 0.0328104, 0.0364238, 0.0438688, 0.0594135, 0.0932144, 0.169464, 0.340726, 0.707451, 1.49815", \
            "0.0319014, 0.0326432, 0.0342353, 0.037594, 0.0447332, 0.0599676, 0.0934827, 0.169544, 0.34073, 0.707464, 1.49813", \
            "0.0400217, 0.0406924, 0.0421157, 0.0450948, 0.0513355, 0.0648395, 0.0961212, 0.170343, 0.340823, 0.707461, 1.49816", \
            "0.0528835, 0.0535523, 0.0549785, 0.0578989, 0.0637762, 0.0761492, 0.10486, 0.175132, 0.342198, 0.707497, 1.49815", \
            "0.0711485, 0.0718447, 0.0733351, 0.0763899, 0.0823186, 0.093849, 0.119528, 0.184731, 0.346888, 0.709096, 1.49816", \
            "0.0961635, 0.0968693, 0.0984317, 0.101733, 0.108193, 0.119874, 0.143114, 0.20127, 0.355426, 0.71324, 1.4999", \
            "0.129832, 0.130525, 0.132122, 0.135637, 0.142849, 0.155795, 0.178534, 0.229601, 0.371038, 0.720471, 1.50387" \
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
      capacitance : 0.00350814;
      rise_capacitance : 0.00346398;
      fall_capacitance : 0.00355229;
      max_transition : 2.5074;
    }
    pin (A2) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.00315042;
      rise_capacitance : 0.00314263;
      fall_capacitance : 0.00315821;
      max_transition : 2.5074;
    }
    pin (B1) {
      direction : input;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      capacitance : 0.0036633;
      rise_capacitance : 0.00366142;
      fall_capacitance : 0.00366518;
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
            "0.0673974, 0.0750686, 0.088796, 0.113408, 0.157637, 0.237632, 0.382404, 0.645037, 1.03495, 1.68473, 2.76767", \
            "0.0720372, 0.0797542, 0.0935659, 0.118304, 0.162678, 0.242814, 0.387679, 0.650308, 1.04026, 1.69006, 2.77301", \
            "0.0796587, 0.0873787, 0.101231, 0.126068, 0.170591, 0.250886, 0.395889, 0.658551, 1.04848, 1.69832, 2.78128", \
            "0.0914898, 0.0991659, 0.112991, 0.137859, 0.182497, 0.262963, 0.408149, 0.670979, 1.0609, 1.71078, 2.79379", \
            "0.109233, 0.116957, 0.130734, 0.15555, 0.20022, 0.280819, 0.426191, 0.689223, 1.07931, 1.72916, 2.81221", \
            "0.131805, 0.141114, 0.156865, 0.182786, 0.227448, 0.308121, 0.453664, 0.716894, 1.10718, 1.75719, 2.84027", \
            "0.159152, 0.170695, 0.189846, 0.220849, 0.270236, 0.351293, 0.497008, 0.760467, 1.15094, 1.80115, 2.88438", \
            "0.191912, 0.207249, 0.232241, 0.271572, 0.331882, 0.424264, 0.571652, 0.835449, 1.2262, 1.87663, 2.96004", \
            "0.225557, 0.246457, 0.280196, 0.332381, 0.410029, 0.523958, 0.692791, 0.959667, 1.35088, 2.00167, 3.08533", \
            "0.257784, 0.285943, 0.331291, 0.401131, 0.503877, 0.650695, 0.85902, 1.16276, 1.55782, 2.20931, 3.29342", \
            "0.29132, 0.327756, 0.386656, 0.477821, 0.612583, 0.804674, 1.07154, 1.44459, 1.89425, 2.55339, 3.63852" \
          );
        }
        rise_transition (delay_11x11) {
          index_1 ("0.0186, 0.03003, 0.04848, 0.07827, 0.1264, 0.204, 0.3294, 0.5471, 0.9088, 1.51, 2.5074");
          index_2 ("0.001, 0.001815, 0.003293, 0.005976, 0.01084, 0.01968, 0.03571, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0479352, 0.0580821, 0.0764817, 0.109866, 0.170334, 0.280167, 0.479283, 0.840586, 1.37712, 2.27135, 3.7617", \
            "0.0479461, 0.0580888, 0.076486, 0.109866, 0.170333, 0.280167, 0.479281, 0.840588, 1.37713, 2.27135, 3.76171", \
            "0.0479711, 0.0581018, 0.0764905, 0.109868, 0.170332, 0.280167, 0.479283, 0.840587, 1.37713, 2.27134, 3.76171", \
            "0.0481566, 0.0582012, 0.0765224, 0.109873, 0.170333, 0.280167, 0.479284, 0.840585, 1.37713, 2.27135, 3.76172", \
            "0.0514659, 0.0607036, 0.0778994, 0.110091, 0.17034, 0.280166, 0.479284, 0.840585, 1.37713, 2.27135, 3.7617", \
            "0.0616489, 0.0702191, 0.0857134, 0.11549, 0.172226, 0.28018, 0.479284, 0.84059, 1.37713, 2.27134, 3.76172", \
            "0.0780215, 0.0875998, 0.10418, 0.132289, 0.183814, 0.284922, 0.479302, 0.840591, 1.37713, 2.27135, 3.76171", \
            "0.106428, 0.117272, 0.135656, 0.16634, 0.217519, 0.308104, 0.488905, 0.840614, 1.37713, 2.27136, 3.76171", \
            "0.151726, 0.164527, 0.18585, 0.220481, 0.276249, 0.367855, 0.529694, 0.856631, 1.37752, 2.27136, 3.76173", \
            "0.221833, 0.236975, 0.262277, 0.303097, 0.367132, 0.467926, 0.631467, 0.924029, 1.40773, 2.27258, 3.76173", \
            "0.323372, 0.341496, 0.372232, 0.422177, 0.499881, 0.618107, 0.799749, 1.09261, 1.52441, 2.3261, 3.76435" \
          );
        }
        cell_fall (delay_11x11) {
          index_1 ("0.0186, 0.03003, 0.04848, 0.07827, 0.1264, 0.204, 0.3294, 0.5471, 0.9088, 1.51, 2.5074");
          index_2 ("0.001, 0.001815, 0.003293, 0.005976, 0.01084, 0.01968, 0.03571, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0547848, 0.0608659, 0.0716324, 0.0906928, 0.12452, 0.185094, 0.293976, 0.490829, 0.782674, 1.26882, 2.0786", \
            "0.0589454, 0.0650639, 0.0758836, 0.0950088, 0.128903, 0.189544, 0.298502, 0.495263, 0.787037, 1.27316, 2.08294", \
            "0.0659423, 0.0720888, 0.0829583, 0.102156, 0.136135, 0.196858, 0.305897, 0.502768, 0.794421, 1.28034, 2.09013", \
            "0.0777266, 0.0838362, 0.0947021, 0.11394, 0.147992, 0.208803, 0.317928, 0.514897, 0.806676, 1.29235, 2.10148", \
            "0.0970831, 0.103543, 0.114257, 0.133385, 0.16743, 0.228285, 0.337479, 0.534531, 0.826411, 1.31226, 2.12138", \
            "0.122439, 0.130658, 0.144122, 0.165337, 0.19927, 0.260023, 0.369196, 0.566278, 0.85822, 1.3442, 2.15357", \
            "0.154134, 0.164714, 0.182043, 0.209267, 0.250199, 0.311947, 0.420849, 0.617801, 0.909715, 1.39573, 2.20528", \
            "0.195539, 0.209372, 0.232096, 0.267868, 0.321554, 0.399164, 0.511466, 0.707822, 0.999445, 1.48533, 2.29489", \
            "0.246246, 0.264197, 0.293822, 0.340722, 0.411437, 0.51361, 0.656139, 0.858776, 1.14943, 1.63471, 2.44394", \
            "0.307964, 0.33101, 0.369216, 0.430102, 0.522656, 0.657336, 0.845284, 1.10152, 1.40089, 1.8844, 2.69251", \
            "0.382755, 0.412056, 0.460806, 0.538918, 0.658594, 0.834526, 1.08225, 1.42014, 1.80057, 2.30214, 3.10716" \
          );
        }
        fall_transition (delay_11x11) {
          index_1 ("0.0186, 0.03003, 0.04848, 0.07827, 0.1264, 0.204, 0.3294, 0.5471, 0.9088, 1.51, 2.5074");
          index_2 ("0.001, 0.001815, 0.003293, 0.005976, 0.01084, 0.01968, 0.03571, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0458958, 0.0533004, 0.0666689, 0.0908398, 0.134531, 0.213767, 0.35722, 0.617245, 1.0031, 1.64588, 2.71688", \
            "0.0458748, 0.0532906, 0.0666659, 0.0908407, 0.134531, 0.213768, 0.357221, 0.617245, 1.0031, 1.64589, 2.71688", \
            "0.0457525, 0.0532367, 0.0666549, 0.0908434, 0.134531, 0.213768, 0.357219, 0.617245, 1.0031, 1.64589, 2.71686", \
            "0.0472421, 0.0540889, 0.0668376, 0.0908471, 0.134539, 0.213768, 0.357219, 0.617245, 1.0031, 1.64589, 2.71688", \
            "0.054799, 0.0605719, 0.0716483, 0.0931172, 0.134722, 0.213776, 0.357218, 0.617246, 1.0031, 1.64589, 2.71688", \
            "0.0713337, 0.0770848, 0.0864698, 0.104409, 0.140981, 0.214612, 0.357224, 0.617243, 1.0031, 1.64589, 2.71687", \
            "0.0951377, 0.102253, 0.113809, 0.132059, 0.162434, 0.226463, 0.358678, 0.61725, 1.0031, 1.6459, 2.71687", \
            "0.130446, 0.139831, 0.15485, 0.177941, 0.212472, 0.266496, 0.380082, 0.619377, 1.00311, 1.6459, 2.71688", \
            "0.179174, 0.191853, 0.212041, 0.24268, 0.287248, 0.351113, 0.448063, 0.653889, 1.00796, 1.6459, 2.71689", \
            "0.245919, 0.263097, 0.290466, 0.331929, 0.391654, 0.474888, 0.59019, 0.765048, 1.06931, 1.65541, 2.71687", \
            "0.337716, 0.360804, 0.397687, 0.453761, 0.534642, 0.646552, 0.797218, 1.00231, 1.25877, 1.76094, 2.73399" \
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
            "0.0763901, 0.084028, 0.0977376, 0.122375, 0.166686, 0.246805, 0.391711, 0.654502, 1.04449, 1.69437, 2.77737", \
            "0.0813065, 0.0889756, 0.102732, 0.127431, 0.171812, 0.252008, 0.396961, 0.659701, 1.0497, 1.69955, 2.78255", \
            "0.0892219, 0.0969123, 0.110708, 0.135467, 0.179923, 0.260194, 0.405223, 0.667929, 1.05795, 1.70783, 2.79084", \
            "0.101294, 0.108987, 0.122798, 0.147599, 0.192125, 0.272485, 0.417612, 0.680426, 1.07037, 1.72028, 2.8033", \
            "0.119333, 0.127023, 0.140827, 0.165639, 0.21021, 0.29065, 0.435873, 0.698813, 1.08887, 1.73871, 2.82175", \
            "0.144172, 0.152944, 0.167963, 0.193191, 0.23781, 0.318328, 0.463654, 0.726696, 1.11688, 1.76681, 2.84985", \
            "0.174994, 0.185641, 0.203595, 0.233199, 0.28111, 0.361893, 0.507378, 0.770566, 1.16085, 1.81091, 2.89403", \
            "0.213558, 0.227407, 0.250402, 0.287408, 0.345399, 0.435735, 0.582452, 0.845946, 1.23642, 1.88662, 2.96987", \
            "0.255649, 0.274307, 0.305001, 0.353561, 0.42752, 0.53823, 0.704553, 0.970599, 1.3615, 2.01198, 3.09538", \
            "0.298954, 0.324012, 0.36514, 0.429882, 0.527257, 0.669173, 0.873633, 1.17459, 1.56888, 2.22002, 3.30379", \
            "0.346104, 0.378554, 0.432012, 0.516546, 0.644139, 0.829352, 1.09045, 1.45924, 1.90634, 2.56455, 3.64929" \
          );
        }
        rise_transition (delay_11x11) {
          index_1 ("0.0186, 0.03003, 0.04848, 0.07827, 0.1264, 0.204, 0.3294, 0.5471, 0.9088, 1.51, 2.5074");
          index_2 ("0.001, 0.001815, 0.003293, 0.005976, 0.01084, 0.01968, 0.03571, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0565486, 0.0667943, 0.0853242, 0.118874, 0.179553, 0.28964, 0.489044, 0.850667, 1.3875, 2.28201, 3.77268", \
            "0.0565517, 0.0667945, 0.0853247, 0.118873, 0.179552, 0.28964, 0.489047, 0.850669, 1.38749, 2.282, 3.77266", \
            "0.0565619, 0.0667991, 0.0853281, 0.118875, 0.179553, 0.289641, 0.489045, 0.850666, 1.38749, 2.282, 3.77267", \
            "0.0566264, 0.0668371, 0.0853414, 0.118878, 0.179553, 0.289641, 0.489047, 0.850666, 1.38749, 2.28201, 3.77267", \
            "0.0588036, 0.0684326, 0.0861293, 0.118974, 0.179557, 0.289641, 0.489047, 0.85067, 1.38749, 2.28201, 3.77268", \
            "0.0675111, 0.0763041, 0.0926609, 0.123322, 0.180945, 0.289645, 0.489047, 0.850668, 1.3875, 2.28201, 3.77268", \
            "0.083902, 0.0934477, 0.109991, 0.138348, 0.191372, 0.293709, 0.489055, 0.850669, 1.38749, 2.28201, 3.77268", \
            "0.112284, 0.123004, 0.141243, 0.171884, 0.223177, 0.315534, 0.497869, 0.850682, 1.3875, 2.28201, 3.77267", \
            "0.157488, 0.170134, 0.191248, 0.225731, 0.281554, 0.373459, 0.537251, 0.865903, 1.38782, 2.28202, 3.77269", \
            "0.22593, 0.241375, 0.266952, 0.30795, 0.372121, 0.473181, 0.637186, 0.931921, 1.41721, 2.28312, 3.77268", \
            "0.322314, 0.341787, 0.374028, 0.425383, 0.504122, 0.622969, 0.805113, 1.09855, 1.53244, 2.33581, 3.77517" \
          );
        }
        cell_fall (delay_11x11) {
          index_1 ("0.0186, 0.03003, 0.04848, 0.07827, 0.1264, 0.204, 0.3294, 0.5471, 0.9088, 1.51, 2.5074");
          index_2 ("0.001, 0.001815, 0.003293, 0.005976, 0.01084, 0.01968, 0.03571, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0605147, 0.0665525, 0.0772646, 0.0962689, 0.130048, 0.190594, 0.299564, 0.49648, 0.78836, 1.27442, 2.0842", \
            "0.0654583, 0.0715176, 0.0822591, 0.101296, 0.135111, 0.195696, 0.304637, 0.501576, 0.79346, 1.27952, 2.0893", \
            "0.0729822, 0.079067, 0.0898469, 0.108935, 0.142804, 0.203448, 0.31245, 0.509349, 0.801251, 1.28733, 2.0971", \
            "0.0846771, 0.090774, 0.101588, 0.120731, 0.154668, 0.215371, 0.324433, 0.521397, 0.813306, 1.29938, 2.10919", \
            "0.103261, 0.109481, 0.120286, 0.139478, 0.173501, 0.234295, 0.343426, 0.540461, 0.832408, 1.31858, 2.12845", \
            "0.129003, 0.136431, 0.148922, 0.169471, 0.203695, 0.264634, 0.373888, 0.571007, 0.863016, 1.34919, 2.1592", \
            "0.162591, 0.171883, 0.187307, 0.212158, 0.251264, 0.313531, 0.423015, 0.620292, 0.912381, 1.39859, 2.20852", \
            "0.207342, 0.219658, 0.239907, 0.271948, 0.320919, 0.394782, 0.508131, 0.705768, 0.998044, 1.48436, 2.29429", \
            "0.26219, 0.278757, 0.305947, 0.34868, 0.412865, 0.506555, 0.642545, 0.84753, 1.14026, 1.62682, 2.4369", \
            "0.329427, 0.351378, 0.387537, 0.444615, 0.530284, 0.653654, 0.826816, 1.07252, 1.37618, 1.86345, 2.67387", \
            "0.413944, 0.442299, 0.489283, 0.56405, 0.677321, 0.841261, 1.06907, 1.38146, 1.74668, 2.25518, 3.06671" \
          );
        }
        fall_transition (delay_11x11) {
          index_1 ("0.0186, 0.03003, 0.04848, 0.07827, 0.1264, 0.204, 0.3294, 0.5471, 0.9088, 1.51, 2.5074");
          index_2 ("0.001, 0.001815, 0.003293, 0.005976, 0.01084, 0.01968, 0.03571, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0458647, 0.0532776, 0.0666558, 0.0908353, 0.13453, 0.213767, 0.35722, 0.617245, 1.0031, 1.64589, 2.71688", \
            "0.0458581, 0.0532744, 0.0666548, 0.0908333, 0.134531, 0.213767, 0.357219, 0.617242, 1.0031, 1.64588, 2.71687", \
            "0.0458209, 0.053252, 0.066647, 0.0908355, 0.134531, 0.213768, 0.357221, 0.617245, 1.0031, 1.64589, 2.71688", \
            "0.046138, 0.0533593, 0.0666222, 0.0908337, 0.134534, 0.213768, 0.35722, 0.617245, 1.0031, 1.64589, 2.71687", \
            "0.0499978, 0.0566447, 0.068934, 0.091819, 0.134585, 0.213773, 0.35722, 0.617246, 1.0031, 1.64589, 2.71687", \
            "0.0606551, 0.0669361, 0.0778726, 0.0985518, 0.138206, 0.214231, 0.357224, 0.617247, 1.0031, 1.64589, 2.71687", \
            "0.0786185, 0.0855028, 0.0972737, 0.117209, 0.152326, 0.22195, 0.358242, 0.617246, 1.0031, 1.6459, 2.71688", \
            "0.108669, 0.116728, 0.130168, 0.152225, 0.188334, 0.249883, 0.373074, 0.618982, 1.0031, 1.6459, 2.71687", \
            "0.154059, 0.164149, 0.180656, 0.206833, 0.247712, 0.312756, 0.422074, 0.643794, 1.0072, 1.6459, 2.71687", \
            "0.218541, 0.231939, 0.253619, 0.287212, 0.337466, 0.412561, 0.529046, 0.725251, 1.05212, 1.65406, 2.7169", \
            "0.305226, 0.323652, 0.353365, 0.398968, 0.465546, 0.560189, 0.696214, 0.904458, 1.19246, 1.73213, 2.73181" \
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
            "0.0640606, 0.0720105, 0.0861504, 0.111298, 0.156114, 0.236652, 0.381835, 0.644784, 1.03489, 1.6848, 2.76784", \
            "0.0674737, 0.0754387, 0.0896323, 0.114894, 0.15988, 0.24061, 0.385961, 0.648897, 1.03906, 1.68902, 2.77205", \
            "0.0737021, 0.0816306, 0.0958079, 0.121115, 0.166236, 0.247165, 0.392731, 0.65581, 1.04596, 1.69598, 2.77907", \
            "0.0846245, 0.0924564, 0.106524, 0.131754, 0.176897, 0.257972, 0.403754, 0.667067, 1.05727, 1.70732, 2.79051", \
            "0.103413, 0.111014, 0.124774, 0.149774, 0.19475, 0.275813, 0.42174, 0.685275, 1.07569, 1.72574, 2.80897", \
            "0.127245, 0.137423, 0.15404, 0.17991, 0.224467, 0.305249, 0.451115, 0.714778, 1.10538, 1.75558, 2.83879", \
            "0.155942, 0.169037, 0.190387, 0.223753, 0.273758, 0.35388, 0.499316, 0.762843, 1.15352, 1.80388, 2.88711", \
            "0.191832, 0.208834, 0.236665, 0.280261, 0.345377, 0.439334, 0.584374, 0.847203, 1.23761, 1.88795, 2.97128", \
            "0.233966, 0.255681, 0.291466, 0.348, 0.433008, 0.555574, 0.726789, 0.989126, 1.37856, 2.02834, 3.11147", \
            "0.283349, 0.310637, 0.355859, 0.427961, 0.537686, 0.697515, 0.92096, 1.22711, 1.61526, 2.2634, 3.3455", \
            "0.340754, 0.374711, 0.43117, 0.52172, 0.660926, 0.866634, 1.15778, 1.55705, 2.00986, 2.65688, 3.73625" \
          );
        }
        rise_transition (delay_11x11) {
          index_1 ("0.0186, 0.03003, 0.04848, 0.07827, 0.1264, 0.204, 0.3294, 0.5471, 0.9088, 1.51, 2.5074");
          index_2 ("0.001, 0.001815, 0.003293, 0.005976, 0.01084, 0.01968, 0.03571, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0565047, 0.0667696, 0.0853155, 0.118874, 0.179553, 0.289639, 0.489045, 0.850669, 1.3875, 2.28201, 3.77268", \
            "0.0564929, 0.06676, 0.0853139, 0.118873, 0.179553, 0.289639, 0.489044, 0.850669, 1.38749, 2.28201, 3.77268", \
            "0.056423, 0.0667252, 0.0853012, 0.11887, 0.179553, 0.289641, 0.489046, 0.850669, 1.38749, 2.28201, 3.77267", \
            "0.0572076, 0.0668228, 0.0851198, 0.118851, 0.179551, 0.289641, 0.489044, 0.850669, 1.38749, 2.28201, 3.77267", \
            "0.0648845, 0.0731713, 0.0890467, 0.119782, 0.179519, 0.289639, 0.489047, 0.850667, 1.38749, 2.28201, 3.77267", \
            "0.0829968, 0.0903133, 0.103457, 0.129949, 0.183273, 0.289597, 0.489049, 0.850671, 1.38749, 2.28201, 3.77267", \
            "0.107237, 0.116838, 0.132554, 0.156906, 0.20236, 0.297194, 0.489022, 0.85067, 1.3875, 2.28201, 3.77267", \
            "0.142644, 0.154938, 0.174732, 0.205474, 0.252183, 0.332215, 0.502481, 0.850669, 1.3875, 2.28201, 3.77267", \
            "0.190398, 0.206453, 0.232267, 0.271933, 0.330476, 0.41617, 0.560943, 0.87109, 1.38748, 2.28201, 3.77269", \
            "0.255577, 0.276253, 0.309733, 0.361527, 0.437732, 0.546178, 0.700268, 0.964837, 1.42519, 2.28213, 3.77269", \
            "0.347112, 0.373282, 0.415862, 0.482379, 0.581525, 0.723025, 0.918615, 1.19265, 1.58502, 2.34817, 3.7731" \
          );
        }
        cell_fall (delay_11x11) {
          index_1 ("0.0186, 0.03003, 0.04848, 0.07827, 0.1264, 0.204, 0.3294, 0.5471, 0.9088, 1.51, 2.5074");
          index_2 ("0.001, 0.001815, 0.003293, 0.005976, 0.01084, 0.01968, 0.03571, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0290453, 0.0322778, 0.0379888, 0.0481175, 0.0661894, 0.0987466, 0.157585, 0.264333, 0.422864, 0.686999, 1.12718", \
            "0.0340935, 0.0373404, 0.0430978, 0.053302, 0.071462, 0.10411, 0.163001, 0.269667, 0.428119, 0.692262, 1.13245", \
            "0.0424683, 0.0456921, 0.051448, 0.0616986, 0.07994, 0.11268, 0.17167, 0.278398, 0.436678, 0.700715, 1.14087", \
            "0.0543186, 0.0585661, 0.0651832, 0.0754023, 0.0936767, 0.126501, 0.185585, 0.292422, 0.450809, 0.71454, 1.15449", \
            "0.0690252, 0.0747985, 0.08379, 0.0970681, 0.116071, 0.148903, 0.208054, 0.314987, 0.473488, 0.737371, 1.1768", \
            "0.0871632, 0.0949902, 0.107199, 0.125232, 0.150498, 0.185272, 0.244393, 0.351363, 0.509945, 0.773977, 1.21363", \
            "0.109156, 0.119703, 0.136214, 0.160675, 0.194962, 0.241158, 0.303416, 0.410288, 0.568872, 0.832978, 1.27285", \
            "0.136962, 0.151239, 0.17373, 0.207283, 0.254566, 0.318309, 0.401516, 0.513028, 0.671396, 0.935424, 1.37538", \
            "0.1697, 0.188697, 0.218849, 0.264272, 0.328946, 0.416766, 0.531454, 0.678504, 0.842423, 1.10601, 1.54576", \
            "0.20748, 0.232324, 0.272052, 0.332528, 0.419744, 0.539709, 0.697666, 0.900159, 1.11647, 1.39061, 1.82954", \
            "0.250208, 0.282112, 0.333432, 0.412492, 0.528102, 0.689546, 0.905208, 1.18399, 1.48156, 1.84439, 2.30203" \
          );
        }
        fall_transition (delay_11x11) {
          index_1 ("0.0186, 0.03003, 0.04848, 0.07827, 0.1264, 0.204, 0.3294, 0.5471, 0.9088, 1.51, 2.5074");
          index_2 ("0.001, 0.001815, 0.003293, 0.005976, 0.01084, 0.01968, 0.03571, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0217517, 0.0262944, 0.0344096, 0.0486591, 0.0732741, 0.116873, 0.195703, 0.338852, 0.551503, 0.905943, 1.49669", \
            "0.0217433, 0.0262948, 0.0344107, 0.0486582, 0.0732743, 0.116869, 0.19571, 0.33886, 0.551501, 0.905945, 1.4967", \
            "0.023852, 0.0276358, 0.034881, 0.0486542, 0.0732718, 0.11687, 0.19571, 0.33886, 0.551489, 0.90594, 1.49669", \
            "0.0307163, 0.0333818, 0.0391578, 0.0508549, 0.0734909, 0.116873, 0.195711, 0.338852, 0.551502, 0.905946, 1.49671", \
            "0.0449698, 0.047225, 0.0509665, 0.0594838, 0.0783583, 0.117569, 0.195711, 0.338861, 0.551491, 0.90593, 1.4967", \
            "0.064909, 0.067593, 0.0722215, 0.0798978, 0.0935266, 0.12597, 0.196792, 0.338855, 0.551506, 0.905949, 1.49671", \
            "0.0918193, 0.0954047, 0.10143, 0.111144, 0.126141, 0.15083, 0.209819, 0.339943, 0.551505, 0.90594, 1.49672", \
            "0.13086, 0.135963, 0.144436, 0.157793, 0.177788, 0.206851, 0.252349, 0.360744, 0.553975, 0.905957, 1.49672", \
            "0.185143, 0.192465, 0.204596, 0.22361, 0.251559, 0.290827, 0.34496, 0.429071, 0.59043, 0.910731, 1.49673", \
            "0.261045, 0.271368, 0.288577, 0.315691, 0.355521, 0.41061, 0.483977, 0.581915, 0.706278, 0.973155, 1.50532", \
            "0.368125, 0.382324, 0.406211, 0.444234, 0.500668, 0.579006, 0.68186, 0.814405, 0.960142, 1.16744, 1.61044" \
          );
        }
      }
    }
  }
}
