/* Test library for corvane_inv_2 (drive 2) on an 11 x 11 geometric grid of ratio 1.5, which puts the stated point at index_1 position 6 and index_2 position 7, counted from 0. Every table is bilinear in slew and load, so interpolation at any point gives the value of its formula. The values are made up. */
library (corvane_dense_case_tt_1p20V_25C) {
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
  operating_conditions (corvane_dense_case_tt_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : corvane_dense_case_tt_1p20V_25C;
  lu_table_template (delay_11x11) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0289185, 0.0433778, 0.0650667, 0.0976, 0.1464, 0.2196, 0.3294, 0.4941, 0.74115, 1.11173, 1.66759");
    index_2 ("0.00758519, 0.0113778, 0.0170667, 0.0256, 0.0384, 0.0576, 0.0864, 0.1296, 0.1944, 0.2916, 0.4374");
  }
  power_lut_template (energy_11x11) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0289185, 0.0433778, 0.0650667, 0.0976, 0.1464, 0.2196, 0.3294, 0.4941, 0.74115, 1.11173, 1.66759");
    index_2 ("0.00758519, 0.0113778, 0.0170667, 0.0256, 0.0384, 0.0576, 0.0864, 0.1296, 0.1944, 0.2916, 0.4374");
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
      max_capacitance : 0.4374;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_11x11) {
          index_1 ("0.0289185, 0.0433778, 0.0650667, 0.0976, 0.1464, 0.2196, 0.3294, 0.4941, 0.74115, 1.11173, 1.66759");
          index_2 ("0.00758519, 0.0113778, 0.0170667, 0.0256, 0.0384, 0.0576, 0.0864, 0.1296, 0.1944, 0.2916, 0.4374");
          values ( \
            "0.0520116, 0.0611797, 0.0749318, 0.0955597, 0.126502, 0.172915, 0.242535, 0.346964, 0.503609, 0.738575, 1.09102", \
            "0.0564152, 0.0656162, 0.0794176, 0.10012, 0.131173, 0.177752, 0.247622, 0.352426, 0.509633, 0.745443, 1.09916", \
            "0.0630206, 0.0722709, 0.0861464, 0.106959, 0.138179, 0.185009, 0.255253, 0.36062, 0.518669, 0.755744, 1.11136", \
            "0.0729286, 0.082253, 0.0962395, 0.117219, 0.148689, 0.195893, 0.2667, 0.372909, 0.532224, 0.771196, 1.12965", \
            "0.0877907, 0.0972261, 0.111379, 0.132609, 0.164453, 0.21222, 0.283869, 0.391344, 0.552556, 0.794374, 1.1571", \
            "0.110084, 0.119686, 0.134089, 0.155693, 0.1881, 0.236709, 0.309624, 0.418996, 0.583054, 0.829141, 1.19827", \
            "0.143524, 0.153375, 0.168153, 0.19032, 0.223569, 0.273444, 0.348256, 0.460474, 0.628801, 0.881292, 1.26003", \
            "0.193683, 0.20391, 0.21925, 0.242259, 0.276774, 0.328546, 0.406204, 0.522691, 0.697422, 0.959518, 1.35266", \
            "0.268923, 0.279711, 0.295894, 0.320169, 0.356581, 0.411199, 0.493126, 0.616017, 0.800353, 1.07686, 1.49161", \
            "0.381783, 0.393415, 0.410863, 0.437035, 0.476293, 0.53518, 0.623511, 0.756007, 0.954751, 1.25287, 1.70004", \
            "0.551071, 0.563968, 0.583313, 0.612331, 0.655858, 0.721149, 0.819085, 0.965989, 1.18634, 1.51688, 2.01268" \
          );
        }
        rise_transition (delay_11x11) {
          index_1 ("0.0289185, 0.0433778, 0.0650667, 0.0976, 0.1464, 0.2196, 0.3294, 0.4941, 0.74115, 1.11173, 1.66759");
          index_2 ("0.00758519, 0.0113778, 0.0170667, 0.0256, 0.0384, 0.0576, 0.0864, 0.1296, 0.1944, 0.2916, 0.4374");
          values ( \
            "0.0537757, 0.065934, 0.0841714, 0.111527, 0.152561, 0.214112, 0.306439, 0.444929, 0.652664, 0.964266, 1.43167", \
            "0.0610273, 0.0731966, 0.0914504, 0.118831, 0.159902, 0.221509, 0.313918, 0.452533, 0.660455, 0.972339, 1.44016", \
            "0.0719047, 0.0840904, 0.102369, 0.129786, 0.170913, 0.232603, 0.325138, 0.46394, 0.672143, 0.984448, 1.45291", \
            "0.0882207, 0.100431, 0.118747, 0.14622, 0.18743, 0.249244, 0.341967, 0.48105, 0.689675, 1.00261, 1.47202", \
            "0.112695, 0.124942, 0.143313, 0.17087, 0.212204, 0.274207, 0.36721, 0.506715, 0.715972, 1.02986, 1.50069", \
            "0.149406, 0.161709, 0.180163, 0.207844, 0.249367, 0.31165, 0.405075, 0.545212, 0.755418, 1.07073, 1.54369", \
            "0.204472, 0.216859, 0.235438, 0.263307, 0.30511, 0.367815, 0.461872, 0.602958, 0.814587, 1.13203, 1.6082", \
            "0.287072, 0.299583, 0.31835, 0.3465, 0.388725, 0.452062, 0.547068, 0.689577, 0.903341, 1.22399, 1.70495", \
            "0.410972, 0.42367, 0.442718, 0.47129, 0.514147, 0.578433, 0.674862, 0.819506, 1.03647, 1.36192, 1.85009", \
            "0.596824, 0.609804, 0.629273, 0.658477, 0.702283, 0.767992, 0.866556, 1.0144, 1.23617, 1.56882, 2.0678", \
            "0.875597, 0.888999, 0.9091, 0.939253, 0.984482, 1.05233, 1.15409, 1.30674, 1.53571, 1.87917, 2.39436" \
          );
        }
        cell_fall (delay_11x11) {
          index_1 ("0.0289185, 0.0433778, 0.0650667, 0.0976, 0.1464, 0.2196, 0.3294, 0.4941, 0.74115, 1.11173, 1.66759");
          index_2 ("0.00758519, 0.0113778, 0.0170667, 0.0256, 0.0384, 0.0576, 0.0864, 0.1296, 0.1944, 0.2916, 0.4374");
          values ( \
            "0.0381032, 0.0449737, 0.0552795, 0.0707382, 0.0939263, 0.128708, 0.180881, 0.259141, 0.376531, 0.552615, 0.816742", \
            "0.0413281, 0.0482206, 0.0585593, 0.0740673, 0.0973294, 0.132223, 0.184562, 0.263072, 0.380836, 0.557483, 0.822452", \
            "0.0461654, 0.0530908, 0.0634789, 0.079061, 0.102434, 0.137494, 0.190083, 0.268968, 0.387294, 0.564784, 0.831019", \
            "0.0534215, 0.0603962, 0.0708583, 0.0865514, 0.110091, 0.145401, 0.198365, 0.277812, 0.396981, 0.575736, 0.843868", \
            "0.0643055, 0.0713543, 0.0819275, 0.0977871, 0.121577, 0.157261, 0.210788, 0.291077, 0.411512, 0.592164, 0.863142", \
            "0.0806316, 0.0877915, 0.0985312, 0.114641, 0.138805, 0.175052, 0.229421, 0.310976, 0.433308, 0.616806, 0.892053", \
            "0.105121, 0.112447, 0.123437, 0.139921, 0.164648, 0.201737, 0.257372, 0.340824, 0.466002, 0.653769, 0.93542", \
            "0.141854, 0.149431, 0.160795, 0.177842, 0.203411, 0.241766, 0.299298, 0.385596, 0.515043, 0.709214, 1.00047", \
            "0.196955, 0.204906, 0.216833, 0.234722, 0.261557, 0.301809, 0.362187, 0.452754, 0.588605, 0.792381, 1.09804", \
            "0.279607, 0.28812, 0.30089, 0.320045, 0.348777, 0.391875, 0.456522, 0.553493, 0.698949, 0.917133, 1.24441", \
            "0.403583, 0.412939, 0.426974, 0.448026, 0.479604, 0.526971, 0.598022, 0.704598, 0.864462, 1.10426, 1.46395" \
          );
        }
        fall_transition (delay_11x11) {
          index_1 ("0.0289185, 0.0433778, 0.0650667, 0.0976, 0.1464, 0.2196, 0.3294, 0.4941, 0.74115, 1.11173, 1.66759");
          index_2 ("0.00758519, 0.0113778, 0.0170667, 0.0256, 0.0384, 0.0576, 0.0864, 0.1296, 0.1944, 0.2916, 0.4374");
          values ( \
            "0.0433547, 0.0532484, 0.0680889, 0.0903495, 0.123741, 0.173827, 0.248957, 0.361652, 0.530694, 0.784257, 1.1646", \
            "0.0491713, 0.0590815, 0.0739466, 0.0962443, 0.129691, 0.179861, 0.255115, 0.367998, 0.537321, 0.791306, 1.17228", \
            "0.0578962, 0.0678311, 0.0827332, 0.105086, 0.138616, 0.188911, 0.264353, 0.377516, 0.547261, 0.801879, 1.1838", \
            "0.0709836, 0.0809554, 0.0959131, 0.11835, 0.152004, 0.202487, 0.27821, 0.391795, 0.562172, 0.817738, 1.20109", \
            "0.0906146, 0.100642, 0.115683, 0.138244, 0.172087, 0.22285, 0.298995, 0.413212, 0.584538, 0.841527, 1.22701", \
            "0.120061, 0.130172, 0.145338, 0.168087, 0.20221, 0.253395, 0.330172, 0.445338, 0.618087, 0.877211, 1.2659", \
            "0.164231, 0.174467, 0.18982, 0.21285, 0.247395, 0.299212, 0.376938, 0.493527, 0.668411, 0.930736, 1.32422", \
            "0.230486, 0.240909, 0.256543, 0.279995, 0.315172, 0.367938, 0.447087, 0.565811, 0.743896, 1.01102, 1.41172", \
            "0.329868, 0.340572, 0.356628, 0.380712, 0.416838, 0.471027, 0.552311, 0.674236, 0.857124, 1.13146, 1.54295", \
            "0.478943, 0.490069, 0.506757, 0.53179, 0.569339, 0.625663, 0.710148, 0.836876, 1.02697, 1.31211, 1.73981", \
            "0.702552, 0.71431, 0.731947, 0.758403, 0.798087, 0.857612, 0.9469, 1.08083, 1.28173, 1.58308, 2.0351" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_11x11) {
          index_1 ("0.0289185, 0.0433778, 0.0650667, 0.0976, 0.1464, 0.2196, 0.3294, 0.4941, 0.74115, 1.11173, 1.66759");
          index_2 ("0.00758519, 0.0113778, 0.0170667, 0.0256, 0.0384, 0.0576, 0.0864, 0.1296, 0.1944, 0.2916, 0.4374");
          values ( \
            "0.00305926, 0.00307443, 0.00309719, 0.00313132, 0.00318252, 0.00325932, 0.00337452, 0.00354732, 0.00380652, 0.00419532, 0.00477852", \
            "0.00307372, 0.00308889, 0.00311164, 0.00314578, 0.00319698, 0.00327378, 0.00338898, 0.00356178, 0.00382098, 0.00420978, 0.00479298", \
            "0.00309541, 0.00311058, 0.00313333, 0.00316747, 0.00321867, 0.00329547, 0.00341067, 0.00358347, 0.00384267, 0.00423147, 0.00481467", \
            "0.00312794, 0.00314311, 0.00316587, 0.0032, 0.0032512, 0.003328, 0.0034432, 0.003616, 0.0038752, 0.004264, 0.0048472", \
            "0.00317674, 0.00319191, 0.00321467, 0.0032488, 0.0033, 0.0033768, 0.003492, 0.0036648, 0.003924, 0.0043128, 0.004896", \
            "0.00324994, 0.00326511, 0.00328787, 0.003322, 0.0033732, 0.00345, 0.0035652, 0.003738, 0.0039972, 0.004386, 0.0049692", \
            "0.00335974, 0.00337491, 0.00339767, 0.0034318, 0.003483, 0.0035598, 0.003675, 0.0038478, 0.004107, 0.0044958, 0.005079", \
            "0.00352444, 0.00353961, 0.00356237, 0.0035965, 0.0036477, 0.0037245, 0.0038397, 0.0040125, 0.0042717, 0.0046605, 0.0052437", \
            "0.00377149, 0.00378666, 0.00380942, 0.00384355, 0.00389475, 0.00397155, 0.00408675, 0.00425955, 0.00451875, 0.00490755, 0.00549075", \
            "0.00414207, 0.00415724, 0.00418, 0.00421413, 0.00426533, 0.00434213, 0.00445733, 0.00463013, 0.00488933, 0.00527813, 0.00586133", \
            "0.00469793, 0.0047131, 0.00473586, 0.00476999, 0.00482119, 0.00489799, 0.00501319, 0.00518599, 0.00544519, 0.00583399, 0.00641719" \
          );
        }
        fall_power (energy_11x11) {
          index_1 ("0.0289185, 0.0433778, 0.0650667, 0.0976, 0.1464, 0.2196, 0.3294, 0.4941, 0.74115, 1.11173, 1.66759");
          index_2 ("0.00758519, 0.0113778, 0.0170667, 0.0256, 0.0384, 0.0576, 0.0864, 0.1296, 0.1944, 0.2916, 0.4374");
          values ( \
            "0.00274589, 0.00275727, 0.00277433, 0.00279993, 0.00283833, 0.00289593, 0.00298233, 0.00311193, 0.00330633, 0.00359793, 0.00403533", \
            "0.00275746, 0.00276884, 0.0027859, 0.0028115, 0.0028499, 0.0029075, 0.0029939, 0.0031235, 0.0033179, 0.0036095, 0.0040469", \
            "0.00277481, 0.00278619, 0.00280325, 0.00282885, 0.00286725, 0.00292485, 0.00301125, 0.00314085, 0.00333525, 0.00362685, 0.00406425", \
            "0.00280084, 0.00281221, 0.00282928, 0.00285488, 0.00289328, 0.00295088, 0.00303728, 0.00316688, 0.00336128, 0.00365288, 0.00409028", \
            "0.00283988, 0.00285125, 0.00286832, 0.00289392, 0.00293232, 0.00298992, 0.00307632, 0.00320592, 0.00340032, 0.00369192, 0.00412932", \
            "0.00289844, 0.00290981, 0.00292688, 0.00295248, 0.00299088, 0.00304848, 0.00313488, 0.00326448, 0.00345888, 0.00375048, 0.00418788", \
            "0.00298628, 0.00299765, 0.00301472, 0.00304032, 0.00307872, 0.00313632, 0.00322272, 0.00335232, 0.00354672, 0.00383832, 0.00427572", \
            "0.00311804, 0.00312941, 0.00314648, 0.00317208, 0.00321048, 0.00326808, 0.00335448, 0.00348408, 0.00367848, 0.00397008, 0.00440748", \
            "0.00331568, 0.00332705, 0.00334412, 0.00336972, 0.00340812, 0.00346572, 0.00355212, 0.00368172, 0.00387612, 0.00416772, 0.00460512", \
            "0.00361214, 0.00362352, 0.00364058, 0.00366618, 0.00370458, 0.00376218, 0.00384858, 0.00397818, 0.00417258, 0.00446418, 0.00490158", \
            "0.00405683, 0.00406821, 0.00408527, 0.00411087, 0.00414927, 0.00420687, 0.00429327, 0.00442287, 0.00461727, 0.00490887, 0.00534627" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.00452;
    }
  }
}
