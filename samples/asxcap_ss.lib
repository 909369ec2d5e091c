/* written by asxcap nldm --corner ss from ngspice runs of the kit's cell netlists;
   header attributes copied from the kit's sg13g2_stdcell_slow_1p08V_125C.lib */
library (asxcap_sg13g2_stdcell_slow_1p08V_125C) {
  comment : "asxcap characterisation at corner ss, written by asxcap nldm --corner ss";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_inout_pin_cap : 0.006;
  default_input_pin_cap : 0.006;
  default_leakage_power_density : 0;
  default_max_capacitance : 0.3;
  default_max_fanout : 8;
  default_max_transition : 2.5074;
  default_output_pin_cap : 0;
  default_wire_load_area : 0.29;
  default_wire_load_capacitance : 0.0003;
  default_wire_load_mode : "top";
  default_wire_load_resistance : 0.0057;
  in_place_swap_mode : match_footprint;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  default_operating_conditions : sg13g2_stdcell_slow_1p08V_125C;
  operating_conditions (sg13g2_stdcell_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  lu_table_template (delay_template_0) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
    index_2 ("0.001, 0.0038625, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
  }
  lu_table_template (delay_template_1) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 2.5074");
    index_2 ("0.001, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
  }
  lu_table_template (delay_template_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
    index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (delay_template_3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 2.5074");
    index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_inv_2) {
    area : 7.2576;
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_0) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038625, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0212541, 0.0281835, 0.0348091, 0.0476454, 0.0727479, 0.122407, 0.189814, 0.301163, 0.487519, 0.798059, 1.31559", \
            "0.0355742, 0.0450214, 0.0519033, 0.0646778, 0.0899036, 0.13979, 0.207352, 0.318816, 0.505251, 0.815842, 1.33341", \
            "0.0444846, 0.057628, 0.0673957, 0.0822842, 0.107422, 0.157339, 0.224971, 0.336508, 0.523002, 0.833636, 1.35123", \
            "0.0565819, 0.0754437, 0.0896003, 0.111335, 0.142513, 0.19247, 0.260122, 0.371718, 0.558277, 0.868975, 1.38661", \
            "0.0716774, 0.0991169, 0.1201, 0.152379, 0.19892, 0.263041, 0.331195, 0.442752, 0.62933, 0.940077, 1.45777", \
            "0.0893466, 0.12825, 0.158661, 0.206554, 0.27678, 0.373953, 0.468045, 0.585705, 0.772177, 1.08285, 1.60053", \
            "0.107786, 0.161672, 0.204584, 0.273558, 0.377435, 0.524683, 0.668372, 0.843231, 1.05828, 1.36886, 1.88625", \
            "0.117445, 0.181992, 0.233909, 0.318098, 0.446803, 0.632565, 0.816258, 1.04076, 1.31616, 1.65523, 2.17251", \
            "0.12289, 0.195908, 0.255043, 0.351587, 0.500431, 0.717944, 0.935603, 1.20338, 1.53239, 1.93312, 2.45902" \
          );
        }
        rise_transition (delay_template_0) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038625, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0110003, 0.0198297, 0.0286634, 0.0463424, 0.0816996, 0.152421, 0.248772, 0.408127, 0.674956, 1.11967, 1.86086", \
            "0.0197667, 0.0250284, 0.0315305, 0.0469784, 0.0817127, 0.152431, 0.248779, 0.408133, 0.674957, 1.11967, 1.86086", \
            "0.0279805, 0.0353596, 0.0406943, 0.0528149, 0.0831191, 0.152449, 0.248794, 0.408143, 0.674965, 1.11967, 1.86085", \
            "0.0413752, 0.0523621, 0.0600796, 0.0722006, 0.0953309, 0.155341, 0.248798, 0.408153, 0.674963, 1.11969, 1.86087", \
            "0.0630442, 0.0790032, 0.0905062, 0.108189, 0.134344, 0.180274, 0.259108, 0.408587, 0.674982, 1.11969, 1.86087", \
            "0.0962506, 0.120313, 0.138498, 0.165946, 0.204787, 0.258821, 0.318973, 0.440331, 0.680024, 1.11968, 1.86087", \
            "0.150394, 0.185412, 0.212534, 0.254913, 0.315652, 0.39762, 0.47686, 0.577878, 0.765271, 1.14478, 1.86087", \
            "0.198285, 0.240801, 0.274558, 0.327977, 0.406251, 0.513027, 0.614487, 0.738702, 0.904972, 1.23213, 1.88417", \
            "0.24322, 0.291632, 0.330491, 0.392891, 0.485768, 0.614347, 0.736629, 0.88389, 1.06865, 1.35614, 1.95136" \
          );
        }
        cell_fall (delay_template_0) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038625, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0201374, 0.0261358, 0.0318048, 0.04273, 0.0640531, 0.106234, 0.163501, 0.258107, 0.416448, 0.680308, 1.12005", \
            "0.0343992, 0.0429769, 0.049315, 0.0602486, 0.0817417, 0.124137, 0.181537, 0.276236, 0.434641, 0.698541, 1.13831", \
            "0.0437428, 0.0556349, 0.0645228, 0.0781473, 0.0997525, 0.142181, 0.199642, 0.294402, 0.452852, 0.716784, 1.15657", \
            "0.0570961, 0.074183, 0.087138, 0.106842, 0.135251, 0.178315, 0.235749, 0.330548, 0.489043, 0.753018, 1.19283", \
            "0.0749261, 0.100269, 0.119414, 0.148912, 0.191373, 0.249746, 0.30886, 0.403514, 0.561964, 0.825937, 1.26577", \
            "0.0983294, 0.134689, 0.162919, 0.207035, 0.271417, 0.360121, 0.445831, 0.550737, 0.708714, 0.972438, 1.41214", \
            "0.127908, 0.179073, 0.219514, 0.284017, 0.380212, 0.515401, 0.646757, 0.806225, 1.00196, 1.26644, 1.70537", \
            "0.148539, 0.210346, 0.259699, 0.339163, 0.459336, 0.630917, 0.799394, 1.00457, 1.25566, 1.56182, 1.99961", \
            "0.164869, 0.235248, 0.291766, 0.383413, 0.52327, 0.725262, 0.925568, 1.17077, 1.47114, 1.83619, 2.29472" \
          );
        }
        fall_transition (delay_template_0) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038625, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00857149, 0.0155997, 0.0226479, 0.0367368, 0.0649201, 0.121287, 0.198083, 0.325098, 0.537774, 0.892233, 1.483", \
            "0.0166118, 0.0209196, 0.0258402, 0.0376459, 0.0649444, 0.121297, 0.198091, 0.325102, 0.537773, 0.89223, 1.483", \
            "0.0244692, 0.030478, 0.0350745, 0.0438667, 0.066938, 0.121308, 0.198109, 0.325114, 0.537777, 0.892236, 1.48299", \
            "0.0369656, 0.0462621, 0.0528369, 0.0630112, 0.080125, 0.125407, 0.198161, 0.325124, 0.537803, 0.892238, 1.48301", \
            "0.0581098, 0.0719676, 0.0820429, 0.0968521, 0.118336, 0.152418, 0.211329, 0.326627, 0.537811, 0.892242, 1.483", \
            "0.0915338, 0.113057, 0.128917, 0.152349, 0.185022, 0.229543, 0.274915, 0.363669, 0.54687, 0.892252, 1.48301", \
            "0.145653, 0.178287, 0.202816, 0.240134, 0.292261, 0.36118, 0.426692, 0.507946, 0.641555, 0.927982, 1.48359", \
            "0.193425, 0.233918, 0.26513, 0.313255, 0.381659, 0.472497, 0.557368, 0.65971, 0.788765, 1.02468, 1.52033", \
            "0.238101, 0.28489, 0.321404, 0.37854, 0.460871, 0.571503, 0.67461, 0.797012, 0.947929, 1.15648, 1.59816" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00633535;
      rise_capacitance : 0.00633439;
      fall_capacitance : 0.00633631;
      max_transition : 2.5074;
    }
  }
  cell (sg13g2_buf_8) {
    area : 23.5872;
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 2.4;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 2.5074");
          index_2 ("0.001, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0664544, 0.125266, 0.176159, 0.243736, 0.355181, 0.541592, 0.852162, 1.36971", \
            "0.102012, 0.160411, 0.211405, 0.279086, 0.390618, 0.577088, 0.887693, 1.40526", \
            "0.134926, 0.194073, 0.244974, 0.312689, 0.424266, 0.610774, 0.921416, 1.43901", \
            "0.183676, 0.248174, 0.298856, 0.36626, 0.477668, 0.664119, 0.974732, 1.49232", \
            "0.251319, 0.326579, 0.377323, 0.44449, 0.555592, 0.741511, 1.05181, 1.56922", \
            "0.30109, 0.386171, 0.437588, 0.50439, 0.615116, 0.801005, 1.11082, 1.62791", \
            "0.341746, 0.435449, 0.488162, 0.554767, 0.665147, 0.850663, 1.16043, 1.67713", \
            "0.461331, 0.580792, 0.641972, 0.710102, 0.819635, 1.00417, 1.31307, 1.8292" \
          );
        }
        rise_transition (delay_template_1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 2.5074");
          index_2 ("0.001, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0177694, 0.0855242, 0.156858, 0.253077, 0.412381, 0.67918, 1.12388, 1.86505", \
            "0.0179633, 0.0855708, 0.156868, 0.253092, 0.412383, 0.679182, 1.12388, 1.86506", \
            "0.0217278, 0.0860279, 0.156955, 0.253127, 0.412422, 0.679198, 1.12388, 1.86506", \
            "0.0306862, 0.0893634, 0.158071, 0.253429, 0.412425, 0.679196, 1.12389, 1.86506", \
            "0.045135, 0.0980911, 0.162662, 0.2559, 0.413665, 0.679715, 1.12388, 1.86507", \
            "0.0573542, 0.107807, 0.168017, 0.258909, 0.415525, 0.680797, 1.12454, 1.86507", \
            "0.0676806, 0.117971, 0.174248, 0.262324, 0.417438, 0.682046, 1.12532, 1.86554", \
            "0.101718, 0.156929, 0.203446, 0.280568, 0.427168, 0.687866, 1.12932, 1.86796" \
          );
        }
        cell_fall (delay_template_1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 2.5074");
          index_2 ("0.001, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0756433, 0.132149, 0.176259, 0.233999, 0.328884, 0.487397, 0.751361, 1.19116", \
            "0.110253, 0.166484, 0.210691, 0.268506, 0.363446, 0.521997, 0.785986, 1.2258", \
            "0.143305, 0.199941, 0.244181, 0.302052, 0.397042, 0.55563, 0.819643, 1.25948", \
            "0.19256, 0.254341, 0.298919, 0.356585, 0.45142, 0.609933, 0.873914, 1.31373", \
            "0.258982, 0.330127, 0.375692, 0.433648, 0.528613, 0.686619, 0.950169, 1.38974", \
            "0.306113, 0.385552, 0.432376, 0.490378, 0.585004, 0.743299, 1.00654, 1.44568", \
            "0.343511, 0.430142, 0.478514, 0.536781, 0.631151, 0.789093, 1.05268, 1.49135", \
            "0.447287, 0.555981, 0.611863, 0.672933, 0.767455, 0.924566, 1.18715, 1.62576" \
          );
        }
        fall_transition (delay_template_1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 2.5074");
          index_2 ("0.001, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0196835, 0.0744763, 0.130287, 0.206404, 0.333135, 0.545718, 0.900133, 1.49087", \
            "0.0197483, 0.0745927, 0.130309, 0.206426, 0.333147, 0.545722, 0.900137, 1.49087", \
            "0.0224191, 0.075161, 0.130439, 0.206495, 0.333171, 0.545743, 0.90014, 1.49088", \
            "0.0310613, 0.0797076, 0.132549, 0.207277, 0.333285, 0.545758, 0.900148, 1.49088", \
            "0.0455261, 0.0898126, 0.139387, 0.21186, 0.335799, 0.546911, 0.900265, 1.49088", \
            "0.0577432, 0.0998396, 0.146184, 0.216138, 0.338891, 0.548831, 0.901649, 1.49114", \
            "0.0681361, 0.109807, 0.153269, 0.22067, 0.341512, 0.550923, 0.903021, 1.49214", \
            "0.101673, 0.146363, 0.183138, 0.241981, 0.354589, 0.558526, 0.908533, 1.49624" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00911405;
      rise_capacitance : 0.0091125;
      fall_capacitance : 0.00911559;
      max_transition : 2.5074;
    }
  }
  cell (sg13g2_xor2_1) {
    area : 14.5152;
    pin (X) {
      direction : output;
      function : "A^B";
      max_capacitance : 0.3;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        sdf_cond : "B == 1'b0";
        cell_rise (delay_template_2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.108016, 0.162443, 0.214515, 0.316867, 0.458343, 0.69165, 1.08184, 1.73184, 2.81495", \
            "0.14315, 0.197019, 0.249039, 0.351572, 0.493263, 0.726755, 1.11707, 1.76714, 2.85029", \
            "0.177295, 0.230707, 0.28264, 0.385223, 0.527063, 0.760728, 1.1512, 1.80138, 2.88461", \
            "0.233805, 0.286484, 0.338116, 0.44055, 0.582415, 0.816205, 1.20684, 1.85717, 2.94051", \
            "0.316237, 0.369857, 0.420913, 0.522609, 0.664153, 0.897831, 1.28849, 1.93892, 3.02236", \
            "0.430071, 0.488678, 0.539403, 0.640401, 0.781294, 1.01423, 1.40452, 2.05482, 3.13824", \
            "0.514118, 0.578755, 0.630123, 0.730451, 0.870894, 1.10359, 1.49329, 2.14325, 3.22652", \
            "0.583043, 0.653464, 0.706354, 0.806331, 0.94629, 1.17869, 1.56824, 2.21768, 3.30075" \
          );
        }
        rise_transition (delay_template_2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.049216, 0.118744, 0.188366, 0.327511, 0.521269, 0.841696, 1.37822, 2.27243, 3.76277", \
            "0.0493397, 0.118799, 0.188394, 0.327531, 0.521276, 0.841703, 1.37822, 2.27243, 3.76277", \
            "0.0500059, 0.118819, 0.188479, 0.327548, 0.521302, 0.841709, 1.37823, 2.27243, 3.76278", \
            "0.0529018, 0.119373, 0.188608, 0.32767, 0.521359, 0.841751, 1.37825, 2.27244, 3.76278", \
            "0.0621096, 0.122485, 0.189612, 0.327903, 0.521428, 0.841866, 1.37832, 2.27247, 3.7628", \
            "0.079309, 0.132404, 0.194971, 0.33001, 0.522298, 0.842179, 1.37838, 2.27262, 3.76286", \
            "0.0935003, 0.143977, 0.202038, 0.33305, 0.524206, 0.842979, 1.37883, 2.27261, 3.76297", \
            "0.105812, 0.155863, 0.210114, 0.336802, 0.52614, 0.844543, 1.37953, 2.27294, 3.76294" \
          );
        }
        cell_fall (delay_template_2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.134206, 0.164605, 0.188626, 0.232159, 0.290264, 0.385199, 0.54367, 0.80757, 1.24729", \
            "0.165339, 0.195716, 0.219848, 0.26349, 0.321642, 0.416595, 0.575078, 0.838998, 1.27875", \
            "0.192732, 0.223171, 0.247407, 0.29118, 0.349398, 0.444403, 0.60291, 0.866835, 1.3066", \
            "0.238774, 0.270997, 0.296014, 0.340287, 0.398687, 0.49376, 0.652287, 0.916214, 1.35598", \
            "0.301963, 0.337858, 0.364729, 0.410994, 0.470626, 0.56661, 0.725064, 0.988844, 1.42851", \
            "0.378384, 0.421701, 0.452113, 0.501655, 0.562774, 0.659173, 0.818486, 1.08326, 1.52251", \
            "0.427369, 0.477227, 0.511236, 0.564429, 0.627497, 0.724681, 0.883964, 1.14842, 1.58893", \
            "0.464478, 0.519909, 0.557323, 0.614275, 0.67964, 0.778056, 0.937676, 1.20202, 1.6422" \
          );
        }
        fall_transition (delay_template_2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0350396, 0.0616342, 0.087567, 0.14008, 0.214869, 0.340578, 0.552706, 0.906993, 1.49766", \
            "0.0352693, 0.0617294, 0.0876403, 0.140117, 0.214912, 0.340633, 0.552772, 0.907078, 1.49778", \
            "0.0354196, 0.0619779, 0.0878759, 0.14018, 0.214953, 0.340645, 0.552812, 0.907097, 1.49779", \
            "0.0398029, 0.065705, 0.0903403, 0.141517, 0.215492, 0.340797, 0.552834, 0.907118, 1.49781", \
            "0.0489136, 0.0740121, 0.0979896, 0.147696, 0.220237, 0.343574, 0.554075, 0.907224, 1.49783", \
            "0.0668685, 0.0910878, 0.113264, 0.159176, 0.228016, 0.348895, 0.558166, 0.910199, 1.49933", \
            "0.0822217, 0.107705, 0.128965, 0.17201, 0.237296, 0.354365, 0.560882, 0.912828, 1.50132", \
            "0.0956068, 0.122624, 0.143833, 0.185074, 0.247384, 0.360989, 0.564508, 0.914576, 1.50319" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        sdf_cond : "B == 1'b1";
        cell_rise (delay_template_2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.087652, 0.140295, 0.191618, 0.293415, 0.434654, 0.66784, 1.05797, 1.70792, 2.79098", \
            "0.119013, 0.17215, 0.223789, 0.325917, 0.467366, 0.700719, 1.09095, 1.74097, 2.82407", \
            "0.146457, 0.200014, 0.251765, 0.354063, 0.495651, 0.729117, 1.11945, 1.76954, 2.85269", \
            "0.18756, 0.251676, 0.305428, 0.408046, 0.549879, 0.783571, 1.17408, 1.82431, 2.90755", \
            "0.242052, 0.329062, 0.397735, 0.513461, 0.656846, 0.891037, 1.28194, 1.93245, 3.01589", \
            "0.303287, 0.430844, 0.527131, 0.680944, 0.856411, 1.10439, 1.49644, 2.14764, 3.23153", \
            "0.340431, 0.500045, 0.619877, 0.80808, 1.01675, 1.30216, 1.71025, 2.3625, 3.44695", \
            "0.368997, 0.553861, 0.693328, 0.91185, 1.15125, 1.47227, 1.91867, 2.57705, 3.66225" \
          );
        }
        rise_transition (delay_template_2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.060375, 0.131007, 0.201012, 0.340615, 0.534764, 0.855594, 1.39254, 2.28717, 3.77794", \
            "0.0605542, 0.131033, 0.201033, 0.340619, 0.53477, 0.855603, 1.39254, 2.28717, 3.77794", \
            "0.0657933, 0.132071, 0.201148, 0.340631, 0.534793, 0.855601, 1.39254, 2.28718, 3.77795", \
            "0.0849439, 0.146976, 0.209834, 0.342372, 0.534809, 0.85562, 1.39255, 2.28718, 3.77795", \
            "0.124022, 0.193467, 0.253525, 0.370665, 0.54733, 0.856724, 1.39255, 2.28717, 3.77795", \
            "0.19844, 0.283077, 0.351477, 0.471906, 0.627478, 0.903275, 1.40453, 2.28718, 3.77795", \
            "0.265408, 0.364276, 0.441849, 0.573233, 0.735857, 0.990696, 1.45639, 2.29935, 3.77795", \
            "0.324655, 0.437326, 0.524402, 0.667999, 0.840249, 1.09945, 1.53494, 2.33977, 3.78023" \
          );
        }
        cell_fall (delay_template_2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0670089, 0.107862, 0.146964, 0.223836, 0.329956, 0.50473, 0.796741, 1.2829, 2.09275", \
            "0.0987917, 0.140132, 0.179481, 0.256581, 0.362844, 0.537721, 0.829815, 1.31602, 2.12589", \
            "0.127563, 0.170244, 0.209738, 0.28701, 0.393394, 0.568368, 0.860519, 1.34678, 2.15669", \
            "0.17262, 0.226436, 0.269808, 0.347656, 0.454276, 0.629438, 0.921735, 1.40809, 2.21808", \
            "0.236673, 0.312566, 0.370464, 0.46482, 0.575875, 0.751534, 1.04416, 1.53073, 2.34087", \
            "0.321057, 0.433553, 0.517579, 0.648939, 0.794243, 0.993144, 1.28837, 1.77556, 2.58606", \
            "0.382323, 0.523016, 0.628756, 0.792924, 0.970659, 1.20641, 1.53125, 2.02008, 2.83111", \
            "0.433371, 0.596715, 0.720611, 0.913505, 1.12109, 1.39194, 1.75613, 2.26417, 3.07599" \
          );
        }
        fall_transition (delay_template_2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0479361, 0.0983526, 0.148568, 0.248852, 0.388387, 0.61898, 1.00485, 1.64766, 2.71867", \
            "0.0484875, 0.0983801, 0.148586, 0.248853, 0.388398, 0.618986, 1.00487, 1.64767, 2.71868", \
            "0.0562847, 0.101343, 0.149259, 0.248907, 0.38843, 0.61899, 1.00486, 1.64767, 2.71869", \
            "0.0777333, 0.120471, 0.162447, 0.253555, 0.388635, 0.618997, 1.00486, 1.64767, 2.71869", \
            "0.118769, 0.169472, 0.211742, 0.290152, 0.409303, 0.623988, 1.00487, 1.64767, 2.71869", \
            "0.191719, 0.25916, 0.310512, 0.397066, 0.504921, 0.686509, 1.02932, 1.64857, 2.71869", \
            "0.253914, 0.33784, 0.399468, 0.498061, 0.614477, 0.789323, 1.09689, 1.67604, 2.71872", \
            "0.3079, 0.407727, 0.479834, 0.591672, 0.718413, 0.901914, 1.19094, 1.73211, 2.733" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template_2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.108016, 0.162443, 0.214515, 0.316867, 0.458343, 0.69165, 1.08184, 1.73184, 2.81495", \
            "0.14315, 0.197019, 0.249039, 0.351572, 0.493263, 0.726755, 1.11707, 1.76714, 2.85029", \
            "0.177295, 0.230707, 0.28264, 0.385223, 0.527063, 0.760728, 1.1512, 1.80138, 2.88461", \
            "0.233805, 0.286484, 0.338116, 0.44055, 0.582415, 0.816205, 1.20684, 1.85717, 2.94051", \
            "0.316237, 0.369857, 0.420913, 0.522609, 0.664153, 0.897831, 1.28849, 1.93892, 3.02236", \
            "0.430071, 0.488678, 0.539403, 0.680944, 0.856411, 1.10439, 1.49644, 2.14764, 3.23153", \
            "0.514118, 0.578755, 0.630123, 0.80808, 1.01675, 1.30216, 1.71025, 2.3625, 3.44695", \
            "0.583043, 0.653464, 0.706354, 0.91185, 1.15125, 1.47227, 1.91867, 2.57705, 3.66225" \
          );
        }
        rise_transition (delay_template_2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.049216, 0.118744, 0.188366, 0.327511, 0.521269, 0.841696, 1.37822, 2.27243, 3.76277", \
            "0.0493397, 0.118799, 0.188394, 0.327531, 0.521276, 0.841703, 1.37822, 2.27243, 3.76277", \
            "0.0500059, 0.118819, 0.188479, 0.327548, 0.521302, 0.841709, 1.37823, 2.27243, 3.76278", \
            "0.0529018, 0.119373, 0.188608, 0.32767, 0.521359, 0.841751, 1.37825, 2.27244, 3.76278", \
            "0.0621096, 0.122485, 0.189612, 0.327903, 0.521428, 0.841866, 1.37832, 2.27247, 3.7628", \
            "0.079309, 0.132404, 0.194971, 0.471906, 0.627478, 0.903275, 1.40453, 2.28718, 3.77795", \
            "0.0935003, 0.143977, 0.202038, 0.573233, 0.735857, 0.990696, 1.45639, 2.29935, 3.77795", \
            "0.105812, 0.155863, 0.210114, 0.667999, 0.840249, 1.09945, 1.53494, 2.33977, 3.78023" \
          );
        }
        cell_fall (delay_template_2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.134206, 0.164605, 0.188626, 0.232159, 0.329956, 0.50473, 0.796741, 1.2829, 2.09275", \
            "0.165339, 0.195716, 0.219848, 0.26349, 0.362844, 0.537721, 0.829815, 1.31602, 2.12589", \
            "0.192732, 0.223171, 0.247407, 0.29118, 0.393394, 0.568368, 0.860519, 1.34678, 2.15669", \
            "0.238774, 0.270997, 0.296014, 0.347656, 0.454276, 0.629438, 0.921735, 1.40809, 2.21808", \
            "0.301963, 0.337858, 0.370464, 0.46482, 0.575875, 0.751534, 1.04416, 1.53073, 2.34087", \
            "0.378384, 0.433553, 0.517579, 0.648939, 0.794243, 0.993144, 1.28837, 1.77556, 2.58606", \
            "0.427369, 0.523016, 0.628756, 0.792924, 0.970659, 1.20641, 1.53125, 2.02008, 2.83111", \
            "0.464478, 0.596715, 0.720611, 0.913505, 1.12109, 1.39194, 1.75613, 2.26417, 3.07599" \
          );
        }
        fall_transition (delay_template_2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0350396, 0.0616342, 0.087567, 0.14008, 0.388387, 0.61898, 1.00485, 1.64766, 2.71867", \
            "0.0352693, 0.0617294, 0.0876403, 0.140117, 0.388398, 0.618986, 1.00487, 1.64767, 2.71868", \
            "0.0354196, 0.0619779, 0.0878759, 0.14018, 0.38843, 0.61899, 1.00486, 1.64767, 2.71869", \
            "0.0398029, 0.065705, 0.0903403, 0.253555, 0.388635, 0.618997, 1.00486, 1.64767, 2.71869", \
            "0.0489136, 0.0740121, 0.211742, 0.290152, 0.409303, 0.623988, 1.00487, 1.64767, 2.71869", \
            "0.0668685, 0.25916, 0.310512, 0.397066, 0.504921, 0.686509, 1.02932, 1.64857, 2.71869", \
            "0.0822217, 0.33784, 0.399468, 0.498061, 0.614477, 0.789323, 1.09689, 1.67604, 2.71872", \
            "0.0956068, 0.407727, 0.479834, 0.591672, 0.718413, 0.901914, 1.19094, 1.73211, 2.733" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        sdf_cond : "A == 1'b0";
        cell_rise (delay_template_3) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.112892, 0.164088, 0.213542, 0.312597, 0.451636, 0.682962, 1.07168, 1.72065, 2.80307", \
            "0.144514, 0.196584, 0.247182, 0.347578, 0.487293, 0.718842, 1.10745, 1.75619, 2.83838", \
            "0.174157, 0.226606, 0.277654, 0.378702, 0.518929, 0.750817, 1.13957, 1.7883, 2.8704", \
            "0.222037, 0.274162, 0.325443, 0.426924, 0.567611, 0.799925, 1.18893, 1.83772, 2.91974", \
            "0.291914, 0.345316, 0.39638, 0.497612, 0.638146, 0.87076, 1.26005, 1.90897, 2.99095", \
            "0.344503, 0.400115, 0.450962, 0.552289, 0.692979, 0.924996, 1.31437, 1.96336, 3.04534", \
            "0.38767, 0.44635, 0.49717, 0.598143, 0.738905, 0.971133, 1.35996, 2.00897, 3.09095", \
            "0.515003, 0.586988, 0.640868, 0.741067, 0.880915, 1.11311, 1.50232, 2.14994, 3.23178" \
          );
        }
        rise_transition (delay_template_3) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0603973, 0.131007, 0.201011, 0.340615, 0.534764, 0.855594, 1.39254, 2.28717, 3.77794", \
            "0.0605807, 0.131034, 0.201039, 0.34063, 0.53477, 0.855604, 1.39254, 2.28717, 3.77794", \
            "0.0613338, 0.131059, 0.2011, 0.340652, 0.534791, 0.855613, 1.39255, 2.28717, 3.77795", \
            "0.0605546, 0.12941, 0.199584, 0.34058, 0.534797, 0.855615, 1.39254, 2.28718, 3.77795", \
            "0.0667008, 0.129339, 0.197273, 0.33709, 0.531932, 0.854545, 1.39255, 2.28718, 3.77795", \
            "0.0747911, 0.132962, 0.198411, 0.335846, 0.530453, 0.852037, 1.39099, 2.28718, 3.77795", \
            "0.0830203, 0.13824, 0.200994, 0.336293, 0.529405, 0.851011, 1.38909, 2.28641, 3.77795", \
            "0.111064, 0.164161, 0.218262, 0.343312, 0.531842, 0.850548, 1.38704, 2.28218, 3.77485" \
          );
        }
        cell_fall (delay_template_3) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.121923, 0.151976, 0.175616, 0.21872, 0.276533, 0.371247, 0.529579, 0.793412, 1.23313", \
            "0.149157, 0.179091, 0.202962, 0.246287, 0.30419, 0.398933, 0.557259, 0.821078, 1.26078", \
            "0.17849, 0.208601, 0.232684, 0.276232, 0.33424, 0.429028, 0.587367, 0.851174, 1.29086", \
            "0.225589, 0.257746, 0.283055, 0.327545, 0.385797, 0.480613, 0.638922, 0.902689, 1.34234", \
            "0.288736, 0.324344, 0.350651, 0.396358, 0.455891, 0.55234, 0.710695, 0.974189, 1.41364", \
            "0.332699, 0.372051, 0.3997, 0.446249, 0.505831, 0.601817, 0.761702, 1.02572, 1.46488", \
            "0.366751, 0.409632, 0.438868, 0.486539, 0.546364, 0.642128, 0.801488, 1.06702, 1.50608", \
            "0.457994, 0.512247, 0.547883, 0.601521, 0.663829, 0.760055, 0.918753, 1.18293, 1.62351" \
          );
        }
        fall_transition (delay_template_3) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0350867, 0.061943, 0.0879346, 0.140365, 0.215044, 0.340683, 0.552807, 0.90713, 1.49785", \
            "0.0354274, 0.0621432, 0.0879647, 0.140349, 0.215039, 0.340688, 0.552809, 0.907132, 1.49785", \
            "0.0363523, 0.0628067, 0.0883192, 0.140431, 0.215101, 0.340714, 0.552827, 0.907139, 1.49785", \
            "0.04265, 0.0679439, 0.0924008, 0.143047, 0.216253, 0.34103, 0.552861, 0.907151, 1.49786", \
            "0.0552488, 0.0768675, 0.0996786, 0.149058, 0.222124, 0.345319, 0.555314, 0.907476, 1.49786", \
            "0.0658043, 0.0863739, 0.107321, 0.153861, 0.224751, 0.34834, 0.558195, 0.91031, 1.49854", \
            "0.0751436, 0.0955794, 0.115223, 0.159326, 0.227983, 0.349692, 0.560391, 0.912322, 1.50069", \
            "0.105186, 0.128081, 0.145947, 0.183549, 0.244699, 0.359249, 0.564674, 0.916427, 1.50592" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        sdf_cond : "A == 1'b1";
        cell_rise (delay_template_3) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0748078, 0.128003, 0.179321, 0.28102, 0.422159, 0.65526, 1.04533, 1.69525, 2.77832", \
            "0.104818, 0.15854, 0.210505, 0.312952, 0.454586, 0.688054, 1.07837, 1.72846, 2.81164", \
            "0.130223, 0.185576, 0.237662, 0.340386, 0.482307, 0.716035, 1.10656, 1.7568, 2.84007", \
            "0.165478, 0.234599, 0.290236, 0.393411, 0.53568, 0.769782, 1.16065, 1.81116, 2.89462", \
            "0.208602, 0.305309, 0.377759, 0.496975, 0.641558, 0.876291, 1.26771, 1.91867, 3.00248", \
            "0.23418, 0.356055, 0.444376, 0.584427, 0.745443, 0.982502, 1.37447, 2.02584, 3.10997", \
            "0.2514, 0.395421, 0.498458, 0.658469, 0.83775, 1.08847, 1.48119, 2.13299, 3.21742", \
            "0.292359, 0.500907, 0.650605, 0.87926, 1.12522, 1.45125, 1.90139, 2.56133, 3.64722" \
          );
        }
        rise_transition (delay_template_3) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0487708, 0.118649, 0.188312, 0.327483, 0.521253, 0.841687, 1.37822, 2.27242, 3.76277", \
            "0.0493455, 0.118863, 0.18843, 0.327549, 0.521286, 0.841709, 1.37823, 2.27243, 3.76277", \
            "0.0565253, 0.120745, 0.188779, 0.327645, 0.521362, 0.841738, 1.37824, 2.27244, 3.76278", \
            "0.0764893, 0.137923, 0.199145, 0.330098, 0.521545, 0.841819, 1.37829, 2.27246, 3.76279", \
            "0.115687, 0.185751, 0.24572, 0.360603, 0.535465, 0.843393, 1.3784, 2.27251, 3.76281", \
            "0.154132, 0.231923, 0.295945, 0.411121, 0.570594, 0.860725, 1.37943, 2.27257, 3.76284", \
            "0.191376, 0.276043, 0.344382, 0.464404, 0.61861, 0.891906, 1.39131, 2.27268, 3.76288", \
            "0.324658, 0.432004, 0.518144, 0.661093, 0.832843, 1.09151, 1.52413, 2.32671, 3.76555" \
          );
        }
        cell_fall (delay_template_3) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0586222, 0.099772, 0.138957, 0.215896, 0.322048, 0.496844, 0.788869, 1.27504, 2.08489", \
            "0.0882343, 0.129792, 0.169323, 0.24661, 0.352991, 0.527954, 0.820107, 1.30635, 2.11625", \
            "0.117055, 0.161147, 0.200598, 0.277923, 0.38438, 0.559424, 0.85163, 1.33793, 2.14787", \
            "0.159307, 0.219578, 0.264564, 0.341797, 0.448078, 0.623065, 0.915271, 1.40158, 2.21155", \
            "0.217496, 0.303293, 0.367383, 0.467211, 0.577528, 0.751787, 1.04355, 1.52961, 2.33945", \
            "0.260242, 0.365697, 0.445132, 0.568772, 0.702436, 0.881688, 1.17256, 1.65806, 2.46756", \
            "0.29496, 0.416819, 0.509242, 0.653541, 0.809202, 1.0115, 1.30234, 1.78701, 2.59598", \
            "0.396466, 0.567028, 0.698616, 0.906912, 1.1334, 1.42641, 1.80595, 2.30721, 3.11259" \
          );
        }
        fall_transition (delay_template_3) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0479903, 0.0983611, 0.148571, 0.248857, 0.38839, 0.618983, 1.00485, 1.64766, 2.71867", \
            "0.0504327, 0.0982434, 0.148599, 0.248857, 0.388399, 0.618987, 1.00487, 1.64767, 2.71868", \
            "0.0654244, 0.10483, 0.150341, 0.248923, 0.388433, 0.618988, 1.00486, 1.64767, 2.71869", \
            "0.0947745, 0.135504, 0.171749, 0.256759, 0.388903, 0.619014, 1.00487, 1.64767, 2.71869", \
            "0.142874, 0.200077, 0.241423, 0.310421, 0.419359, 0.625994, 1.00486, 1.64767, 2.71869", \
            "0.18297, 0.254846, 0.305323, 0.383569, 0.478008, 0.660513, 1.01157, 1.64767, 2.71869", \
            "0.218267, 0.303399, 0.362549, 0.452273, 0.551073, 0.713551, 1.03812, 1.64833, 2.71869", \
            "0.335204, 0.463291, 0.552206, 0.684061, 0.821959, 1.00101, 1.25813, 1.76134, 2.73533" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template_3) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.112892, 0.164088, 0.213542, 0.312597, 0.451636, 0.682962, 1.07168, 1.72065, 2.80307", \
            "0.144514, 0.196584, 0.247182, 0.347578, 0.487293, 0.718842, 1.10745, 1.75619, 2.83838", \
            "0.174157, 0.226606, 0.277654, 0.378702, 0.518929, 0.750817, 1.13957, 1.7883, 2.8704", \
            "0.222037, 0.274162, 0.325443, 0.426924, 0.567611, 0.799925, 1.18893, 1.83772, 2.91974", \
            "0.291914, 0.345316, 0.39638, 0.497612, 0.641558, 0.876291, 1.26771, 1.91867, 3.00248", \
            "0.344503, 0.400115, 0.450962, 0.584427, 0.745443, 0.982502, 1.37447, 2.02584, 3.10997", \
            "0.38767, 0.44635, 0.498458, 0.658469, 0.83775, 1.08847, 1.48119, 2.13299, 3.21742", \
            "0.515003, 0.586988, 0.650605, 0.87926, 1.12522, 1.45125, 1.90139, 2.56133, 3.64722" \
          );
        }
        rise_transition (delay_template_3) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0603973, 0.131007, 0.201011, 0.340615, 0.534764, 0.855594, 1.39254, 2.28717, 3.77794", \
            "0.0605807, 0.131034, 0.201039, 0.34063, 0.53477, 0.855604, 1.39254, 2.28717, 3.77794", \
            "0.0613338, 0.131059, 0.2011, 0.340652, 0.534791, 0.855613, 1.39255, 2.28717, 3.77795", \
            "0.0605546, 0.12941, 0.199584, 0.34058, 0.534797, 0.855615, 1.39254, 2.28718, 3.77795", \
            "0.0667008, 0.129339, 0.197273, 0.33709, 0.535465, 0.843393, 1.3784, 2.27251, 3.76281", \
            "0.0747911, 0.132962, 0.198411, 0.411121, 0.570594, 0.860725, 1.37943, 2.27257, 3.76284", \
            "0.0830203, 0.13824, 0.344382, 0.464404, 0.61861, 0.891906, 1.39131, 2.27268, 3.76288", \
            "0.111064, 0.164161, 0.518144, 0.661093, 0.832843, 1.09151, 1.52413, 2.32671, 3.76555" \
          );
        }
        cell_fall (delay_template_3) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.121923, 0.151976, 0.175616, 0.21872, 0.322048, 0.496844, 0.788869, 1.27504, 2.08489", \
            "0.149157, 0.179091, 0.202962, 0.24661, 0.352991, 0.527954, 0.820107, 1.30635, 2.11625", \
            "0.17849, 0.208601, 0.232684, 0.277923, 0.38438, 0.559424, 0.85163, 1.33793, 2.14787", \
            "0.225589, 0.257746, 0.283055, 0.341797, 0.448078, 0.623065, 0.915271, 1.40158, 2.21155", \
            "0.288736, 0.324344, 0.367383, 0.467211, 0.577528, 0.751787, 1.04355, 1.52961, 2.33945", \
            "0.332699, 0.372051, 0.445132, 0.568772, 0.702436, 0.881688, 1.17256, 1.65806, 2.46756", \
            "0.366751, 0.416819, 0.509242, 0.653541, 0.809202, 1.0115, 1.30234, 1.78701, 2.59598", \
            "0.457994, 0.567028, 0.698616, 0.906912, 1.1334, 1.42641, 1.80595, 2.30721, 3.11259" \
          );
        }
        fall_transition (delay_template_3) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0350867, 0.061943, 0.0879346, 0.140365, 0.38839, 0.618983, 1.00485, 1.64766, 2.71867", \
            "0.0354274, 0.0621432, 0.0879647, 0.248857, 0.388399, 0.618987, 1.00487, 1.64767, 2.71868", \
            "0.0363523, 0.0628067, 0.0883192, 0.248923, 0.388433, 0.618988, 1.00486, 1.64767, 2.71869", \
            "0.04265, 0.0679439, 0.0924008, 0.256759, 0.388903, 0.619014, 1.00487, 1.64767, 2.71869", \
            "0.0552488, 0.0768675, 0.241423, 0.310421, 0.419359, 0.625994, 1.00486, 1.64767, 2.71869", \
            "0.0658043, 0.0863739, 0.305323, 0.383569, 0.478008, 0.660513, 1.01157, 1.64767, 2.71869", \
            "0.0751436, 0.303399, 0.362549, 0.452273, 0.551073, 0.713551, 1.03812, 1.64833, 2.71869", \
            "0.105186, 0.463291, 0.552206, 0.684061, 0.821959, 1.00101, 1.25813, 1.76134, 2.73533" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00550319;
      rise_capacitance : 0.00545867;
      fall_capacitance : 0.00554771;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00507513;
      rise_capacitance : 0.0050863;
      fall_capacitance : 0.00506396;
      max_transition : 2.5074;
    }
  }
}
