/* written by asxcap nldm --corner ff from ngspice runs of the kit's cell layouts, extracted with C-only parasitics;
   header attributes copied from the kit's sg13g2_stdcell_fast_1p32V_m40C.lib */
library (asxcap_sg13g2_stdcell_fast_1p32V_m40C) {
  comment : "asxcap characterisation at corner ff, written by asxcap nldm --corner ff";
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
  nom_temperature : -40;
  nom_voltage : 1.32;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  default_operating_conditions : sg13g2_stdcell_fast_1p32V_m40C;
  operating_conditions (sg13g2_stdcell_fast_1p32V_m40C) {
    process : 1;
    temperature : -40;
    voltage : 1.32;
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
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
  }
  lu_table_template (delay_template_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
    index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (delay_template_3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
    index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  cell (sg13g2_inv_2) {
    area : 7.2576;
    cell_footprint : "inv";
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
            "0.0123034, 0.0156553, 0.0182606, 0.0234213, 0.0336209, 0.0537957, 0.0811338, 0.12625, 0.201725, 0.327469, 0.537013", \
            "0.0185705, 0.0247713, 0.0296937, 0.0375562, 0.0493142, 0.0694646, 0.0968352, 0.141993, 0.21751, 0.343282, 0.552849", \
            "0.0221828, 0.0301033, 0.0365456, 0.0469608, 0.0626785, 0.0853692, 0.1127, 0.157844, 0.233354, 0.359136, 0.568706", \
            "0.0267731, 0.0372246, 0.0457632, 0.0597555, 0.0812646, 0.112705, 0.144337, 0.189498, 0.264945, 0.390686, 0.600238", \
            "0.032069, 0.0458645, 0.0573267, 0.0762507, 0.105912, 0.150142, 0.195181, 0.251996, 0.328682, 0.454328, 0.663768", \
            "0.0369493, 0.055512, 0.0709475, 0.0964353, 0.136889, 0.198278, 0.262357, 0.344328, 0.448717, 0.582251, 0.791538", \
            "0.0392304, 0.0638103, 0.0843239, 0.118697, 0.173561, 0.257649, 0.346819, 0.463209, 0.614327, 0.806007, 1.04713", \
            "0.037604, 0.0662676, 0.0904607, 0.131234, 0.196592, 0.297309, 0.404686, 0.545962, 0.731574, 0.969994, 1.27123", \
            "0.0342342, 0.0660303, 0.0930861, 0.13895, 0.212825, 0.327128, 0.449357, 0.610866, 0.824444, 1.10131, 1.45386" \
          );
        }
        rise_transition (delay_template_0) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038625, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00782832, 0.0102247, 0.0131782, 0.0198492, 0.0344367, 0.0637614, 0.103716, 0.169799, 0.280452, 0.464874, 0.772243", \
            "0.0153754, 0.0194625, 0.0227325, 0.0279018, 0.0385794, 0.0644842, 0.103729, 0.169806, 0.280457, 0.464865, 0.772238", \
            "0.0206252, 0.0263448, 0.0306748, 0.037583, 0.0480384, 0.0699231, 0.105303, 0.169824, 0.28047, 0.464879, 0.77223", \
            "0.0293108, 0.0366482, 0.0425232, 0.0526024, 0.0668162, 0.0881732, 0.117475, 0.174236, 0.280492, 0.464911, 0.772251", \
            "0.0435852, 0.0541792, 0.0622122, 0.0752695, 0.0955442, 0.125247, 0.155667, 0.201983, 0.293317, 0.465768, 0.772256", \
            "0.0683467, 0.0816213, 0.0927252, 0.110988, 0.139404, 0.181695, 0.225037, 0.280132, 0.356513, 0.50129, 0.778796", \
            "0.110509, 0.128449, 0.143467, 0.16856, 0.208024, 0.267421, 0.329299, 0.408732, 0.510485, 0.642065, 0.870018", \
            "0.149964, 0.170866, 0.188659, 0.218646, 0.266365, 0.338495, 0.414001, 0.511799, 0.638091, 0.798673, 1.01239", \
            "0.188793, 0.211206, 0.231199, 0.265037, 0.319397, 0.402021, 0.488871, 0.601652, 0.748486, 0.935676, 1.17412" \
          );
        }
        cell_fall (delay_template_0) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038625, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0120076, 0.0149973, 0.0172752, 0.0216135, 0.0301519, 0.0470245, 0.0698951, 0.107649, 0.170816, 0.276061, 0.451449", \
            "0.0191099, 0.0247028, 0.029142, 0.0361772, 0.0466787, 0.0636313, 0.0865319, 0.12432, 0.187517, 0.292784, 0.468186", \
            "0.0235625, 0.0308992, 0.0367182, 0.0461196, 0.0602191, 0.0804204, 0.103305, 0.14107, 0.204268, 0.309536, 0.48494", \
            "0.0298474, 0.0396626, 0.0475745, 0.0603708, 0.0798892, 0.108085, 0.136343, 0.174495, 0.237627, 0.342859, 0.518243", \
            "0.03849, 0.0517096, 0.0624918, 0.0802535, 0.107515, 0.147665, 0.188213, 0.238998, 0.304946, 0.410023, 0.5853", \
            "0.0500779, 0.0679472, 0.0827173, 0.107015, 0.145058, 0.201837, 0.260223, 0.334166, 0.427676, 0.545129, 0.720121", \
            "0.0655296, 0.0894502, 0.109357, 0.142586, 0.195003, 0.274314, 0.35708, 0.463675, 0.60049, 0.772609, 0.987925", \
            "0.0771095, 0.105181, 0.128728, 0.168291, 0.231269, 0.327203, 0.42806, 0.558902, 0.728501, 0.943958, 1.21408", \
            "0.0869693, 0.118152, 0.144592, 0.189225, 0.260701, 0.370239, 0.48598, 0.636817, 0.833432, 1.08511, 1.40249" \
          );
        }
        fall_transition (delay_template_0) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038625, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00663798, 0.00845644, 0.0107041, 0.0158794, 0.0273655, 0.0506511, 0.0823761, 0.134852, 0.222722, 0.36917, 0.613249", \
            "0.0135231, 0.017107, 0.0197318, 0.0239601, 0.0318886, 0.0517026, 0.0823955, 0.13486, 0.222726, 0.369161, 0.613244", \
            "0.0187977, 0.023325, 0.0272084, 0.0327145, 0.0412986, 0.0575904, 0.0846421, 0.134895, 0.22274, 0.369185, 0.613236", \
            "0.0275221, 0.033749, 0.0386757, 0.0469947, 0.0588662, 0.0759308, 0.097373, 0.140693, 0.223058, 0.369196, 0.613276", \
            "0.042028, 0.0513737, 0.0582269, 0.0690466, 0.0860603, 0.110329, 0.134915, 0.169539, 0.238212, 0.371442, 0.61328", \
            "0.0667134, 0.0790651, 0.0889919, 0.105014, 0.129007, 0.164053, 0.199567, 0.244311, 0.30332, 0.410934, 0.623845", \
            "0.109613, 0.126745, 0.140794, 0.163485, 0.198192, 0.248683, 0.300017, 0.36515, 0.448024, 0.553956, 0.721364", \
            "0.149948, 0.169873, 0.186737, 0.214454, 0.25729, 0.319975, 0.383672, 0.464658, 0.568029, 0.698651, 0.866507", \
            "0.189125, 0.210952, 0.230002, 0.261612, 0.311151, 0.384113, 0.458487, 0.552867, 0.673737, 0.826494, 1.01998" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00622541;
      rise_capacitance : 0.00622434;
      fall_capacitance : 0.00622648;
      max_transition : 2.5074;
    }
  }
  cell (sg13g2_buf_8) {
    area : 23.5872;
    cell_footprint : "buf";
    pin (X) {
      direction : output;
      function : "A";
      max_capacitance : 2.4;
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template_1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.033163, 0.0574851, 0.078226, 0.105654, 0.150821, 0.226325, 0.352085, 0.561637", \
            "0.049057, 0.0732537, 0.0939994, 0.121456, 0.166665, 0.242197, 0.367979, 0.577543", \
            "0.0611219, 0.086387, 0.107014, 0.134437, 0.179613, 0.255148, 0.380929, 0.590497", \
            "0.0785834, 0.105832, 0.126649, 0.153974, 0.199006, 0.27444, 0.400162, 0.609699", \
            "0.103168, 0.13398, 0.154991, 0.182076, 0.227029, 0.302343, 0.427881, 0.637306", \
            "0.137186, 0.173506, 0.195713, 0.222832, 0.267482, 0.342528, 0.467954, 0.67718", \
            "0.183765, 0.227102, 0.253132, 0.281711, 0.326752, 0.402029, 0.527401, 0.736399", \
            "0.24773, 0.299166, 0.331962, 0.365643, 0.413325, 0.490382, 0.61813, 0.828925" \
          );
        }
        rise_transition (delay_template_1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.00892777, 0.0367928, 0.0661676, 0.105982, 0.172012, 0.282638, 0.467044, 0.774402", \
            "0.00986722, 0.0369536, 0.0662088, 0.10599, 0.172013, 0.282644, 0.467045, 0.774402", \
            "0.0122141, 0.0377307, 0.0664465, 0.106049, 0.172041, 0.282653, 0.467052, 0.774408", \
            "0.0160025, 0.0397692, 0.0677343, 0.106694, 0.172251, 0.282665, 0.467075, 0.774412", \
            "0.0219325, 0.044269, 0.0703836, 0.108127, 0.173119, 0.28322, 0.467281, 0.774425", \
            "0.0312466, 0.0540616, 0.0764066, 0.111657, 0.174964, 0.284403, 0.467996, 0.774888", \
            "0.0459092, 0.0703058, 0.0903612, 0.121679, 0.181429, 0.2884, 0.470563, 0.776252", \
            "0.0693034, 0.0960219, 0.117091, 0.144925, 0.199075, 0.301697, 0.481504, 0.784114" \
          );
        }
        cell_fall (delay_template_1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0362437, 0.0593226, 0.0771664, 0.100303, 0.138205, 0.201461, 0.30676, 0.482179", \
            "0.0515101, 0.0744958, 0.0923729, 0.11554, 0.153471, 0.216748, 0.322061, 0.49749", \
            "0.0632566, 0.0873631, 0.10526, 0.12839, 0.166295, 0.22956, 0.334867, 0.510296", \
            "0.0796528, 0.105781, 0.124169, 0.147369, 0.185167, 0.248314, 0.353537, 0.528916", \
            "0.101573, 0.130966, 0.14993, 0.173231, 0.211022, 0.274218, 0.379213, 0.554418", \
            "0.12969, 0.163906, 0.184517, 0.208359, 0.246137, 0.309024, 0.414009, 0.589158", \
            "0.164143, 0.204615, 0.228825, 0.254804, 0.293666, 0.357115, 0.462218, 0.637115", \
            "0.203505, 0.251536, 0.281782, 0.312773, 0.355481, 0.421508, 0.529438, 0.706862" \
          );
        }
        fall_transition (delay_template_1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.00964652, 0.0322227, 0.055065, 0.0863303, 0.138567, 0.226348, 0.372759, 0.616816", \
            "0.0103146, 0.0324266, 0.0551423, 0.0863636, 0.138577, 0.226353, 0.372762, 0.616817", \
            "0.0127406, 0.0335588, 0.0555817, 0.086521, 0.138612, 0.226366, 0.37276, 0.616821", \
            "0.0166937, 0.0362899, 0.0577564, 0.0877637, 0.139115, 0.226485, 0.372788, 0.616818", \
            "0.0228696, 0.0413276, 0.0611639, 0.0900982, 0.140706, 0.227411, 0.373276, 0.616862", \
            "0.0323667, 0.0514749, 0.0685674, 0.0951711, 0.143667, 0.229305, 0.374494, 0.617788", \
            "0.0470048, 0.0670823, 0.0832017, 0.106973, 0.152134, 0.234887, 0.378048, 0.619918", \
            "0.0700781, 0.0920557, 0.109389, 0.131309, 0.172488, 0.251148, 0.39159, 0.630182" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00956182;
      rise_capacitance : 0.00956098;
      fall_capacitance : 0.00956265;
      max_transition : 2.5074;
    }
  }
  cell (sg13g2_xor2_1) {
    area : 14.5152;
    cell_footprint : "xor2";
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
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0462234, 0.067992, 0.088767, 0.129604, 0.186033, 0.27907, 0.434656, 0.693836, 1.12572", \
            "0.0741927, 0.0955567, 0.11617, 0.157038, 0.213584, 0.30677, 0.462482, 0.721753, 1.1537", \
            "0.0928363, 0.114482, 0.134845, 0.175492, 0.231998, 0.325164, 0.480899, 0.740206, 1.17218", \
            "0.119277, 0.141936, 0.162161, 0.202526, 0.258769, 0.351831, 0.50752, 0.766828, 1.19882", \
            "0.155878, 0.181024, 0.201503, 0.24152, 0.297542, 0.390324, 0.545774, 0.804985, 1.23693", \
            "0.183639, 0.211025, 0.232232, 0.272127, 0.327934, 0.420564, 0.575894, 0.834892, 1.26676", \
            "0.207102, 0.236316, 0.258493, 0.298574, 0.354167, 0.446695, 0.601918, 0.860824, 1.29254", \
            "0.24682, 0.278939, 0.303141, 0.344251, 0.39971, 0.492078, 0.647242, 0.906038, 1.33756", \
            "0.280935, 0.315325, 0.341297, 0.384102, 0.439691, 0.53204, 0.687269, 0.946099, 1.37755" \
          );
        }
        rise_transition (delay_template_2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0201093, 0.0482859, 0.0768017, 0.133925, 0.213504, 0.345117, 0.565495, 0.932794, 1.54496", \
            "0.0213502, 0.0486637, 0.0769181, 0.133967, 0.21353, 0.34513, 0.565501, 0.9328, 1.54496", \
            "0.0237443, 0.0496725, 0.0773763, 0.134122, 0.213657, 0.345189, 0.565517, 0.932816, 1.54497", \
            "0.0281749, 0.0521919, 0.0787023, 0.134341, 0.213724, 0.345249, 0.565579, 0.93284, 1.54499", \
            "0.0347456, 0.0575134, 0.0820584, 0.135882, 0.214405, 0.34556, 0.56571, 0.932889, 1.54502", \
            "0.0398656, 0.0627912, 0.0857154, 0.137711, 0.215373, 0.346182, 0.565989, 0.933011, 1.54504", \
            "0.0444581, 0.0680105, 0.0898365, 0.140005, 0.216507, 0.34688, 0.566433, 0.933226, 1.5451", \
            "0.0530968, 0.0770088, 0.0982251, 0.145312, 0.21925, 0.348574, 0.567816, 0.933923, 1.54542", \
            "0.0601715, 0.0850655, 0.106484, 0.151518, 0.222959, 0.350512, 0.569379, 0.935147, 1.54592" \
          );
        }
        cell_fall (delay_template_2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0542629, 0.066792, 0.0766462, 0.0943088, 0.117655, 0.155614, 0.218874, 0.324165, 0.499572", \
            "0.0739764, 0.0869779, 0.097041, 0.114874, 0.138289, 0.17628, 0.239557, 0.344859, 0.520274", \
            "0.0867217, 0.10053, 0.111103, 0.12959, 0.153364, 0.191421, 0.254665, 0.359946, 0.535348", \
            "0.104322, 0.119596, 0.130886, 0.150039, 0.174136, 0.212486, 0.276071, 0.381334, 0.556658", \
            "0.127295, 0.145093, 0.157843, 0.178457, 0.203441, 0.242212, 0.305791, 0.411277, 0.586892", \
            "0.142575, 0.162367, 0.176395, 0.198584, 0.224688, 0.264357, 0.328501, 0.434097, 0.609659", \
            "0.153672, 0.175053, 0.190312, 0.21401, 0.241241, 0.281917, 0.347009, 0.453284, 0.628932", \
            "0.168625, 0.192689, 0.209893, 0.236389, 0.26594, 0.308715, 0.375862, 0.48439, 0.6616", \
            "0.177784, 0.203986, 0.222857, 0.251815, 0.28362, 0.32851, 0.397725, 0.508723, 0.688637" \
          );
        }
        fall_transition (delay_template_2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0147156, 0.0257667, 0.0364476, 0.0580182, 0.0887562, 0.140531, 0.228074, 0.374423, 0.618466", \
            "0.0161082, 0.0270323, 0.0372051, 0.058359, 0.0889411, 0.140612, 0.228114, 0.374457, 0.618482", \
            "0.018261, 0.0288844, 0.0390989, 0.0603367, 0.0900829, 0.141237, 0.228288, 0.374479, 0.618509", \
            "0.0221648, 0.0326144, 0.0424427, 0.0627926, 0.0920989, 0.142703, 0.229308, 0.375018, 0.618573", \
            "0.0286633, 0.0394785, 0.0488768, 0.068219, 0.0960935, 0.145025, 0.23075, 0.376145, 0.619513", \
            "0.0340307, 0.0454402, 0.0553685, 0.0736675, 0.100838, 0.148738, 0.233098, 0.37742, 0.620337", \
            "0.0387806, 0.051506, 0.0610958, 0.0788636, 0.105623, 0.152854, 0.236485, 0.379639, 0.621572", \
            "0.0469645, 0.0607036, 0.0708786, 0.0893186, 0.115149, 0.161579, 0.244474, 0.38658, 0.626257", \
            "0.0546612, 0.0684886, 0.0797675, 0.0986363, 0.124419, 0.170099, 0.252776, 0.394942, 0.633526" \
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
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.034444, 0.0554744, 0.0759374, 0.116499, 0.172782, 0.265727, 0.421254, 0.680394, 1.11225", \
            "0.0531215, 0.0774544, 0.0983171, 0.139085, 0.195517, 0.288585, 0.444204, 0.703409, 1.13531", \
            "0.0628011, 0.0929662, 0.11756, 0.160304, 0.216851, 0.310007, 0.465688, 0.724939, 1.15687", \
            "0.0743461, 0.114071, 0.145219, 0.197262, 0.259388, 0.353128, 0.508877, 0.76816, 1.2001", \
            "0.0896335, 0.142131, 0.182873, 0.249482, 0.32658, 0.435689, 0.596045, 0.855314, 1.28711", \
            "0.101198, 0.162805, 0.21062, 0.288441, 0.377578, 0.501847, 0.679683, 0.942876, 1.37453", \
            "0.110095, 0.179481, 0.233231, 0.32045, 0.419836, 0.557239, 0.75155, 1.03039, 1.46228", \
            "0.123041, 0.205391, 0.269066, 0.372101, 0.488807, 0.648646, 0.871641, 1.18558, 1.63816", \
            "0.131952, 0.225038, 0.297049, 0.413391, 0.544787, 0.72382, 0.971533, 1.31654, 1.80605" \
          );
        }
        rise_transition (delay_template_2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0234776, 0.052268, 0.0809338, 0.138176, 0.217835, 0.349526, 0.56998, 0.937353, 1.54959", \
            "0.031207, 0.0566107, 0.0830969, 0.138388, 0.217855, 0.349541, 0.569988, 0.937357, 1.54959", \
            "0.0410747, 0.0685958, 0.0929923, 0.143915, 0.219428, 0.349561, 0.570009, 0.937361, 1.5496", \
            "0.0605781, 0.0911557, 0.117557, 0.166317, 0.234688, 0.356041, 0.570327, 0.937362, 1.5496", \
            "0.0921646, 0.129214, 0.160176, 0.214761, 0.284273, 0.394046, 0.590936, 0.941163, 1.54961", \
            "0.11722, 0.161021, 0.196388, 0.256969, 0.331857, 0.445406, 0.630253, 0.962761, 1.55231", \
            "0.139363, 0.189087, 0.228507, 0.294849, 0.375077, 0.494663, 0.679376, 0.996847, 1.56744", \
            "0.179153, 0.238743, 0.285463, 0.362439, 0.452735, 0.583832, 0.781278, 1.08715, 1.62485", \
            "0.215094, 0.283094, 0.336195, 0.422625, 0.522397, 0.664228, 0.8741, 1.19131, 1.70551" \
          );
        }
        cell_fall (delay_template_2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0275592, 0.0443818, 0.0604573, 0.092079, 0.135776, 0.207782, 0.32814, 0.528576, 0.862519", \
            "0.0480195, 0.0685289, 0.0854735, 0.117271, 0.161067, 0.23315, 0.353564, 0.554039, 0.888006", \
            "0.0607368, 0.0866222, 0.107137, 0.142013, 0.186027, 0.258167, 0.378611, 0.579103, 0.91308", \
            "0.0783447, 0.113012, 0.139794, 0.183463, 0.23444, 0.30849, 0.429017, 0.629526, 0.963502", \
            "0.103506, 0.150197, 0.186203, 0.24425, 0.309886, 0.400513, 0.53009, 0.730828, 1.06477", \
            "0.122707, 0.178231, 0.221412, 0.290748, 0.368529, 0.474284, 0.621653, 0.83206, 1.16613", \
            "0.138522, 0.201646, 0.250647, 0.329525, 0.417807, 0.536953, 0.700762, 0.929616, 1.26753", \
            "0.164782, 0.240118, 0.298914, 0.393686, 0.499635, 0.641859, 0.834902, 1.09861, 1.4684", \
            "0.186524, 0.272002, 0.338882, 0.446825, 0.567621, 0.729523, 0.948068, 1.24335, 1.64982" \
          );
        }
        fall_transition (delay_template_2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0195882, 0.0409728, 0.0622588, 0.104801, 0.164031, 0.261943, 0.425828, 0.698902, 1.15394", \
            "0.0289913, 0.0471011, 0.0657675, 0.105692, 0.164068, 0.261958, 0.425841, 0.698906, 1.15395", \
            "0.0393596, 0.0596817, 0.0772062, 0.112992, 0.167308, 0.262153, 0.425862, 0.698929, 1.15396", \
            "0.0588778, 0.0821504, 0.101811, 0.137434, 0.185534, 0.271982, 0.427654, 0.698937, 1.15395", \
            "0.0889509, 0.12004, 0.144277, 0.185571, 0.236777, 0.315742, 0.454472, 0.707207, 1.15396", \
            "0.113727, 0.152149, 0.180966, 0.228157, 0.284345, 0.36801, 0.499465, 0.734899, 1.1619", \
            "0.135995, 0.180595, 0.213793, 0.266786, 0.328134, 0.417029, 0.552399, 0.774805, 1.18331", \
            "0.176076, 0.231625, 0.272376, 0.336239, 0.407624, 0.507196, 0.653393, 0.875913, 1.25258", \
            "0.212471, 0.277374, 0.324902, 0.398544, 0.479438, 0.589609, 0.746956, 0.980219, 1.34473" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template_2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0462234, 0.067992, 0.088767, 0.129604, 0.186033, 0.27907, 0.434656, 0.693836, 1.12572", \
            "0.0741927, 0.0955567, 0.11617, 0.157038, 0.213584, 0.30677, 0.462482, 0.721753, 1.1537", \
            "0.0928363, 0.114482, 0.134845, 0.175492, 0.231998, 0.325164, 0.480899, 0.740206, 1.17218", \
            "0.119277, 0.141936, 0.162161, 0.202526, 0.259388, 0.353128, 0.508877, 0.76816, 1.2001", \
            "0.155878, 0.181024, 0.201503, 0.249482, 0.32658, 0.435689, 0.596045, 0.855314, 1.28711", \
            "0.183639, 0.211025, 0.232232, 0.288441, 0.377578, 0.501847, 0.679683, 0.942876, 1.37453", \
            "0.207102, 0.236316, 0.258493, 0.32045, 0.419836, 0.557239, 0.75155, 1.03039, 1.46228", \
            "0.24682, 0.278939, 0.303141, 0.372101, 0.488807, 0.648646, 0.871641, 1.18558, 1.63816", \
            "0.280935, 0.315325, 0.341297, 0.413391, 0.544787, 0.72382, 0.971533, 1.31654, 1.80605" \
          );
        }
        rise_transition (delay_template_2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0201093, 0.0482859, 0.0768017, 0.133925, 0.213504, 0.345117, 0.565495, 0.932794, 1.54496", \
            "0.0213502, 0.0486637, 0.0769181, 0.133967, 0.21353, 0.34513, 0.565501, 0.9328, 1.54496", \
            "0.0237443, 0.0496725, 0.0773763, 0.134122, 0.213657, 0.345189, 0.565517, 0.932816, 1.54497", \
            "0.0281749, 0.0521919, 0.0787023, 0.134341, 0.234688, 0.356041, 0.570327, 0.937362, 1.5496", \
            "0.0347456, 0.0575134, 0.0820584, 0.214761, 0.284273, 0.394046, 0.590936, 0.941163, 1.54961", \
            "0.0398656, 0.0627912, 0.0857154, 0.256969, 0.331857, 0.445406, 0.630253, 0.962761, 1.55231", \
            "0.0444581, 0.0680105, 0.0898365, 0.294849, 0.375077, 0.494663, 0.679376, 0.996847, 1.56744", \
            "0.0530968, 0.0770088, 0.0982251, 0.362439, 0.452735, 0.583832, 0.781278, 1.08715, 1.62485", \
            "0.0601715, 0.0850655, 0.106484, 0.422625, 0.522397, 0.664228, 0.8741, 1.19131, 1.70551" \
          );
        }
        cell_fall (delay_template_2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0542629, 0.066792, 0.0766462, 0.0943088, 0.135776, 0.207782, 0.32814, 0.528576, 0.862519", \
            "0.0739764, 0.0869779, 0.097041, 0.117271, 0.161067, 0.23315, 0.353564, 0.554039, 0.888006", \
            "0.0867217, 0.10053, 0.111103, 0.142013, 0.186027, 0.258167, 0.378611, 0.579103, 0.91308", \
            "0.104322, 0.119596, 0.139794, 0.183463, 0.23444, 0.30849, 0.429017, 0.629526, 0.963502", \
            "0.127295, 0.150197, 0.186203, 0.24425, 0.309886, 0.400513, 0.53009, 0.730828, 1.06477", \
            "0.142575, 0.178231, 0.221412, 0.290748, 0.368529, 0.474284, 0.621653, 0.83206, 1.16613", \
            "0.153672, 0.201646, 0.250647, 0.329525, 0.417807, 0.536953, 0.700762, 0.929616, 1.26753", \
            "0.168625, 0.240118, 0.298914, 0.393686, 0.499635, 0.641859, 0.834902, 1.09861, 1.4684", \
            "0.186524, 0.272002, 0.338882, 0.446825, 0.567621, 0.729523, 0.948068, 1.24335, 1.64982" \
          );
        }
        fall_transition (delay_template_2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0147156, 0.0257667, 0.0364476, 0.0580182, 0.164031, 0.261943, 0.425828, 0.698902, 1.15394", \
            "0.0161082, 0.0270323, 0.0372051, 0.105692, 0.164068, 0.261958, 0.425841, 0.698906, 1.15395", \
            "0.018261, 0.0288844, 0.0390989, 0.112992, 0.167308, 0.262153, 0.425862, 0.698929, 1.15396", \
            "0.0221648, 0.0326144, 0.101811, 0.137434, 0.185534, 0.271982, 0.427654, 0.698937, 1.15395", \
            "0.0286633, 0.12004, 0.144277, 0.185571, 0.236777, 0.315742, 0.454472, 0.707207, 1.15396", \
            "0.0340307, 0.152149, 0.180966, 0.228157, 0.284345, 0.36801, 0.499465, 0.734899, 1.1619", \
            "0.0387806, 0.180595, 0.213793, 0.266786, 0.328134, 0.417029, 0.552399, 0.774805, 1.18331", \
            "0.0469645, 0.231625, 0.272376, 0.336239, 0.407624, 0.507196, 0.653393, 0.875913, 1.25258", \
            "0.212471, 0.277374, 0.324902, 0.398544, 0.479438, 0.589609, 0.746956, 0.980219, 1.34473" \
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
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0487431, 0.0592491, 0.0693587, 0.0892587, 0.128943, 0.184479, 0.276765, 0.431777, 0.690553, 1.12217", \
            "0.0623284, 0.072909, 0.0832105, 0.103501, 0.143683, 0.199505, 0.291921, 0.446943, 0.705675, 1.13723", \
            "0.0733748, 0.0838392, 0.0941985, 0.11457, 0.154925, 0.210911, 0.303438, 0.458503, 0.717226, 1.14875", \
            "0.0899835, 0.100844, 0.111241, 0.131388, 0.171564, 0.227648, 0.320314, 0.475447, 0.734171, 1.16566", \
            "0.113326, 0.125065, 0.135749, 0.155959, 0.196176, 0.251883, 0.344349, 0.499558, 0.758316, 1.18977", \
            "0.144635, 0.15836, 0.16981, 0.190413, 0.230488, 0.286443, 0.378998, 0.533427, 0.792211, 1.22365", \
            "0.185643, 0.202025, 0.215474, 0.238208, 0.278763, 0.33457, 0.427199, 0.582299, 0.840694, 1.27137", \
            "0.215164, 0.233179, 0.248181, 0.273367, 0.315606, 0.371532, 0.464308, 0.619757, 0.878452, 1.30929", \
            "0.238961, 0.258217, 0.274457, 0.301732, 0.346389, 0.402881, 0.495878, 0.651777, 0.910952, 1.34216" \
          );
        }
        rise_transition (delay_template_3) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0236576, 0.0379768, 0.0523002, 0.080941, 0.138175, 0.217835, 0.349526, 0.56998, 0.937353, 1.54959", \
            "0.0241703, 0.038176, 0.0523746, 0.0809678, 0.138186, 0.217842, 0.34953, 0.569981, 0.937353, 1.54959", \
            "0.0243011, 0.0381027, 0.0522637, 0.0809804, 0.138186, 0.217845, 0.349541, 0.569988, 0.937355, 1.54959", \
            "0.0252173, 0.038146, 0.0519484, 0.0801194, 0.137518, 0.217586, 0.349574, 0.570011, 0.937364, 1.5496", \
            "0.0289032, 0.0407694, 0.0538777, 0.0802175, 0.136424, 0.216455, 0.348501, 0.569709, 0.937361, 1.5496", \
            "0.0354383, 0.0473782, 0.0590276, 0.0837456, 0.137664, 0.216172, 0.34761, 0.568373, 0.936341, 1.5496", \
            "0.0457476, 0.0593872, 0.0707525, 0.0927207, 0.142692, 0.218819, 0.348895, 0.568308, 0.935448, 1.54804", \
            "0.0550846, 0.0686627, 0.0807467, 0.102722, 0.149454, 0.222756, 0.351455, 0.570293, 0.936041, 1.54772", \
            "0.0629499, 0.077087, 0.0896748, 0.112425, 0.157522, 0.228018, 0.354524, 0.572845, 0.938, 1.54825" \
          );
        }
        cell_fall (delay_template_3) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0522438, 0.0590796, 0.0646761, 0.0744226, 0.0919498, 0.115195, 0.153071, 0.216271, 0.321526, 0.496916", \
            "0.0652495, 0.0719954, 0.0776102, 0.0874358, 0.105052, 0.128339, 0.166234, 0.229438, 0.33469, 0.510079", \
            "0.0765274, 0.0836935, 0.0895454, 0.0995778, 0.117325, 0.140653, 0.178563, 0.241764, 0.347013, 0.522391", \
            "0.0923341, 0.0999637, 0.106123, 0.116641, 0.135132, 0.158962, 0.19696, 0.260104, 0.365302, 0.540647", \
            "0.113639, 0.122255, 0.129021, 0.140177, 0.159092, 0.183033, 0.221393, 0.285219, 0.390383, 0.565639", \
            "0.141349, 0.151488, 0.159417, 0.172101, 0.192278, 0.216768, 0.255182, 0.318639, 0.42427, 0.60015", \
            "0.175952, 0.188055, 0.1977, 0.213143, 0.236476, 0.263, 0.302738, 0.367086, 0.472959, 0.648604", \
            "0.199105, 0.212837, 0.223781, 0.241209, 0.267653, 0.296559, 0.338106, 0.403967, 0.511539, 0.688201", \
            "0.216734, 0.231548, 0.24353, 0.262787, 0.291972, 0.323337, 0.366911, 0.434421, 0.543923, 0.72273" \
          );
        }
        fall_transition (delay_template_3) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0147379, 0.0204272, 0.0258702, 0.0365685, 0.0581194, 0.0888189, 0.140564, 0.228097, 0.37445, 0.6185", \
            "0.0151198, 0.0207721, 0.026121, 0.0366742, 0.0581504, 0.0888396, 0.140576, 0.228103, 0.374452, 0.618501", \
            "0.0168109, 0.0221936, 0.0274783, 0.0376065, 0.0586181, 0.089002, 0.140625, 0.228114, 0.37446, 0.618503", \
            "0.0196007, 0.0247836, 0.0297396, 0.0398138, 0.0608045, 0.0906655, 0.141556, 0.228332, 0.374492, 0.618525", \
            "0.0244151, 0.0294677, 0.0340322, 0.0433, 0.063263, 0.0924388, 0.143298, 0.229892, 0.375416, 0.618574", \
            "0.0318899, 0.0373012, 0.0419457, 0.0512701, 0.0688449, 0.0959843, 0.145094, 0.231155, 0.376886, 0.620214", \
            "0.0436115, 0.0501879, 0.0552718, 0.0640843, 0.0805685, 0.105728, 0.152078, 0.235688, 0.379439, 0.622037", \
            "0.0537127, 0.0605387, 0.0659983, 0.0756023, 0.0922819, 0.116034, 0.160762, 0.242806, 0.385196, 0.625699", \
            "0.0623433, 0.0695797, 0.0756647, 0.0859001, 0.103105, 0.126459, 0.169737, 0.250628, 0.392492, 0.631814" \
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
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0304239, 0.0414067, 0.051942, 0.0725573, 0.113237, 0.16958, 0.262564, 0.418119, 0.677282, 1.10916", \
            "0.0409504, 0.0524148, 0.0629813, 0.0837393, 0.124653, 0.18118, 0.274314, 0.42998, 0.689218, 1.12114", \
            "0.0473421, 0.0610461, 0.0729648, 0.0941913, 0.135209, 0.191845, 0.285084, 0.44084, 0.700145, 1.13211", \
            "0.0551161, 0.0726216, 0.0873332, 0.112716, 0.156112, 0.212896, 0.306256, 0.462135, 0.721542, 1.15358", \
            "0.0634389, 0.0870659, 0.106415, 0.138853, 0.192091, 0.254973, 0.349052, 0.50506, 0.76455, 1.19666", \
            "0.0728272, 0.104698, 0.130674, 0.173615, 0.242306, 0.320721, 0.430838, 0.591834, 0.85138, 1.28342", \
            "0.0829071, 0.125599, 0.160359, 0.217793, 0.30886, 0.41082, 0.550224, 0.746012, 1.02588, 1.45818", \
            "0.0859803, 0.136902, 0.178449, 0.247065, 0.355468, 0.476037, 0.639039, 0.864418, 1.18001, 1.63365", \
            "0.0852694, 0.142958, 0.190142, 0.268136, 0.391229, 0.527713, 0.711151, 0.962299, 1.30973, 1.80083" \
          );
        }
        rise_transition (delay_template_3) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0196489, 0.033955, 0.0482333, 0.0767926, 0.133926, 0.213504, 0.345117, 0.565495, 0.932794, 1.54496", \
            "0.0225468, 0.035384, 0.0489035, 0.0768615, 0.133969, 0.213523, 0.345126, 0.565502, 0.932798, 1.54496", \
            "0.0279499, 0.0408317, 0.0530517, 0.0791876, 0.134206, 0.213566, 0.345149, 0.565512, 0.932803, 1.54496", \
            "0.0378346, 0.0526343, 0.0653802, 0.08952, 0.140085, 0.215271, 0.345225, 0.565537, 0.932822, 1.54497", \
            "0.0578592, 0.0735485, 0.0878099, 0.114407, 0.163118, 0.230892, 0.351885, 0.56593, 0.932844, 1.54498", \
            "0.0911474, 0.110204, 0.126956, 0.157405, 0.211774, 0.281132, 0.390401, 0.586828, 0.936712, 1.545", \
            "0.141135, 0.166796, 0.189274, 0.22797, 0.293233, 0.372701, 0.491906, 0.676165, 0.992816, 1.56301", \
            "0.183693, 0.214336, 0.241096, 0.287111, 0.362905, 0.451979, 0.581973, 0.778697, 1.08379, 1.62072", \
            "0.222769, 0.25738, 0.287847, 0.340048, 0.425373, 0.523689, 0.663813, 0.872412, 1.18873, 1.70179" \
          );
        }
        cell_fall (delay_template_3) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0251705, 0.0338696, 0.0421667, 0.0583101, 0.0899882, 0.133716, 0.205742, 0.326114, 0.526559, 0.860507", \
            "0.038737, 0.0482819, 0.0564526, 0.0725857, 0.104304, 0.148072, 0.220136, 0.340538, 0.541006, 0.874967", \
            "0.0484073, 0.0604674, 0.0704853, 0.0872689, 0.118892, 0.162614, 0.234657, 0.35505, 0.555512, 0.889474", \
            "0.0622131, 0.0780732, 0.0912235, 0.113314, 0.148292, 0.191827, 0.263717, 0.384006, 0.584407, 0.918333", \
            "0.0821801, 0.102923, 0.120577, 0.150259, 0.197686, 0.250146, 0.322822, 0.442706, 0.642812, 0.976539", \
            "0.110377, 0.137794, 0.161258, 0.20106, 0.265531, 0.337759, 0.43365, 0.561768, 0.760945, 1.09393", \
            "0.150129, 0.186738, 0.217989, 0.271329, 0.35807, 0.456197, 0.58854, 0.76567, 0.998405, 1.3309", \
            "0.181183, 0.224554, 0.261549, 0.32483, 0.427905, 0.544701, 0.702951, 0.917002, 1.19977, 1.56999", \
            "0.207946, 0.256743, 0.298494, 0.369914, 0.486426, 0.618476, 0.797676, 1.04121, 1.36549, 1.79046" \
          );
        }
        fall_transition (delay_template_3) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0193803, 0.0302802, 0.0409643, 0.062258, 0.104802, 0.164032, 0.261943, 0.425829, 0.698902, 1.15394", \
            "0.0257455, 0.0339223, 0.0429731, 0.062649, 0.104815, 0.164039, 0.261943, 0.425831, 0.698904, 1.15394", \
            "0.0334934, 0.0425627, 0.0501439, 0.067276, 0.105795, 0.16404, 0.261951, 0.42584, 0.69891, 1.15395", \
            "0.0464346, 0.0576797, 0.0671533, 0.0833413, 0.116116, 0.16788, 0.26202, 0.42586, 0.69892, 1.15396", \
            "0.0659432, 0.0815492, 0.0941308, 0.115362, 0.149856, 0.193159, 0.274598, 0.427208, 0.698932, 1.15396", \
            "0.0974356, 0.118803, 0.136201, 0.164998, 0.210937, 0.262317, 0.334135, 0.462901, 0.707502, 1.15395", \
            "0.148087, 0.178472, 0.202855, 0.242738, 0.30526, 0.374742, 0.468021, 0.595554, 0.798751, 1.18836", \
            "0.192291, 0.229812, 0.259721, 0.308224, 0.383695, 0.466889, 0.578403, 0.72912, 0.934382, 1.282", \
            "0.233113, 0.276592, 0.311261, 0.367321, 0.453928, 0.548677, 0.675276, 0.846237, 1.07592, 1.40667" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template_3) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0487431, 0.0592491, 0.0693587, 0.0892587, 0.128943, 0.184479, 0.276765, 0.431777, 0.690553, 1.12217", \
            "0.0623284, 0.072909, 0.0832105, 0.103501, 0.143683, 0.199505, 0.291921, 0.446943, 0.705675, 1.13723", \
            "0.0733748, 0.0838392, 0.0941985, 0.11457, 0.154925, 0.210911, 0.303438, 0.458503, 0.717226, 1.14875", \
            "0.0899835, 0.100844, 0.111241, 0.131388, 0.171564, 0.227648, 0.320314, 0.475447, 0.734171, 1.16566", \
            "0.113326, 0.125065, 0.135749, 0.155959, 0.196176, 0.254973, 0.349052, 0.50506, 0.76455, 1.19666", \
            "0.144635, 0.15836, 0.16981, 0.190413, 0.242306, 0.320721, 0.430838, 0.591834, 0.85138, 1.28342", \
            "0.185643, 0.202025, 0.215474, 0.238208, 0.30886, 0.41082, 0.550224, 0.746012, 1.02588, 1.45818", \
            "0.215164, 0.233179, 0.248181, 0.273367, 0.355468, 0.476037, 0.639039, 0.864418, 1.18001, 1.63365", \
            "0.238961, 0.258217, 0.274457, 0.301732, 0.391229, 0.527713, 0.711151, 0.962299, 1.30973, 1.80083" \
          );
        }
        rise_transition (delay_template_3) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0236576, 0.0379768, 0.0523002, 0.080941, 0.138175, 0.217835, 0.349526, 0.56998, 0.937353, 1.54959", \
            "0.0241703, 0.038176, 0.0523746, 0.0809678, 0.138186, 0.217842, 0.34953, 0.569981, 0.937353, 1.54959", \
            "0.0243011, 0.0381027, 0.0522637, 0.0809804, 0.138186, 0.217845, 0.349541, 0.569988, 0.937355, 1.54959", \
            "0.0252173, 0.038146, 0.0519484, 0.0801194, 0.137518, 0.217586, 0.349574, 0.570011, 0.937364, 1.5496", \
            "0.0289032, 0.0407694, 0.0538777, 0.0802175, 0.136424, 0.230892, 0.351885, 0.56593, 0.932844, 1.54498", \
            "0.0354383, 0.0473782, 0.0590276, 0.0837456, 0.211774, 0.281132, 0.390401, 0.586828, 0.936712, 1.545", \
            "0.0457476, 0.0593872, 0.0707525, 0.0927207, 0.293233, 0.372701, 0.491906, 0.676165, 0.992816, 1.56301", \
            "0.0550846, 0.0686627, 0.0807467, 0.102722, 0.362905, 0.451979, 0.581973, 0.778697, 1.08379, 1.62072", \
            "0.0629499, 0.077087, 0.0896748, 0.112425, 0.425373, 0.523689, 0.663813, 0.872412, 1.18873, 1.70179" \
          );
        }
        cell_fall (delay_template_3) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0522438, 0.0590796, 0.0646761, 0.0744226, 0.0919498, 0.133716, 0.205742, 0.326114, 0.526559, 0.860507", \
            "0.0652495, 0.0719954, 0.0776102, 0.0874358, 0.105052, 0.148072, 0.220136, 0.340538, 0.541006, 0.874967", \
            "0.0765274, 0.0836935, 0.0895454, 0.0995778, 0.118892, 0.162614, 0.234657, 0.35505, 0.555512, 0.889474", \
            "0.0923341, 0.0999637, 0.106123, 0.116641, 0.148292, 0.191827, 0.263717, 0.384006, 0.584407, 0.918333", \
            "0.113639, 0.122255, 0.129021, 0.150259, 0.197686, 0.250146, 0.322822, 0.442706, 0.642812, 0.976539", \
            "0.141349, 0.151488, 0.161258, 0.20106, 0.265531, 0.337759, 0.43365, 0.561768, 0.760945, 1.09393", \
            "0.175952, 0.188055, 0.217989, 0.271329, 0.35807, 0.456197, 0.58854, 0.76567, 0.998405, 1.3309", \
            "0.199105, 0.224554, 0.261549, 0.32483, 0.427905, 0.544701, 0.702951, 0.917002, 1.19977, 1.56999", \
            "0.216734, 0.256743, 0.298494, 0.369914, 0.486426, 0.618476, 0.797676, 1.04121, 1.36549, 1.79046" \
          );
        }
        fall_transition (delay_template_3) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0147379, 0.0204272, 0.0258702, 0.0365685, 0.0581194, 0.164032, 0.261943, 0.425829, 0.698902, 1.15394", \
            "0.0151198, 0.0207721, 0.026121, 0.0366742, 0.0581504, 0.164039, 0.261943, 0.425831, 0.698904, 1.15394", \
            "0.0168109, 0.0221936, 0.0274783, 0.0376065, 0.105795, 0.16404, 0.261951, 0.42584, 0.69891, 1.15395", \
            "0.0196007, 0.0247836, 0.0297396, 0.0398138, 0.116116, 0.16788, 0.26202, 0.42586, 0.69892, 1.15396", \
            "0.0244151, 0.0294677, 0.0340322, 0.115362, 0.149856, 0.193159, 0.274598, 0.427208, 0.698932, 1.15396", \
            "0.0318899, 0.0373012, 0.136201, 0.164998, 0.210937, 0.262317, 0.334135, 0.462901, 0.707502, 1.15395", \
            "0.0436115, 0.0501879, 0.202855, 0.242738, 0.30526, 0.374742, 0.468021, 0.595554, 0.798751, 1.18836", \
            "0.0537127, 0.229812, 0.259721, 0.308224, 0.383695, 0.466889, 0.578403, 0.72912, 0.934382, 1.282", \
            "0.0623433, 0.276592, 0.311261, 0.367321, 0.453928, 0.548677, 0.675276, 0.846237, 1.07592, 1.40667" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00516342;
      rise_capacitance : 0.00515664;
      fall_capacitance : 0.0051702;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00481973;
      rise_capacitance : 0.00482873;
      fall_capacitance : 0.00481073;
      max_transition : 2.5074;
    }
  }
}
