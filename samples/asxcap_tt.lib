/* written by asxcap nldm --corner tt from ngspice runs of the kit's cell netlists;
   header attributes copied from the kit's sg13g2_stdcell_typ_1p20V_25C.lib */
library (asxcap_sg13g2_stdcell_typ_1p20V_25C) {
  comment : "asxcap characterisation at corner tt, written by asxcap nldm --corner tt";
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  default_operating_conditions : sg13g2_stdcell_typ_1p20V_25C;
  operating_conditions (sg13g2_stdcell_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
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
    index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
    index_2 ("0.001, 0.0038625, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
  }
  lu_table_template (delay_template_2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
    index_2 ("0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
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
            "0.0162796, 0.0205791, 0.0247983, 0.0330365, 0.0491482, 0.0809299, 0.123998, 0.19509, 0.314036, 0.512219, 0.842489", \
            "0.0258798, 0.0340057, 0.0401331, 0.0495512, 0.0656214, 0.0974996, 0.140681, 0.211875, 0.330898, 0.529134, 0.859438", \
            "0.0313863, 0.0423924, 0.0507079, 0.0636283, 0.0824692, 0.114307, 0.157495, 0.228724, 0.347792, 0.546067, 0.876396", \
            "0.0385402, 0.0536369, 0.0653156, 0.0836131, 0.11039, 0.147937, 0.191104, 0.262309, 0.38141, 0.579719, 0.910082", \
            "0.0474662, 0.0681367, 0.0844369, 0.110545, 0.149343, 0.204084, 0.258062, 0.330139, 0.449182, 0.647479, 0.977849", \
            "0.0572984, 0.0854054, 0.107933, 0.1444, 0.200149, 0.280657, 0.360614, 0.45944, 0.585436, 0.783657, 1.11392", \
            "0.0660694, 0.103944, 0.13462, 0.184883, 0.263004, 0.378812, 0.496737, 0.644165, 0.828155, 1.05607, 1.38643", \
            "0.0691838, 0.11396, 0.150495, 0.210746, 0.305128, 0.446643, 0.592818, 0.778056, 1.01105, 1.2994, 1.65906", \
            "0.0696286, 0.119777, 0.161031, 0.229377, 0.336979, 0.499398, 0.668547, 0.885066, 1.15986, 1.50116, 1.92284" \
          );
        }
        rise_transition (delay_template_0) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038625, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00817634, 0.0129253, 0.0185397, 0.0299779, 0.0528552, 0.0986112, 0.160952, 0.264051, 0.436691, 0.724423, 1.20398", \
            "0.0172775, 0.0222381, 0.0257529, 0.0338342, 0.0536676, 0.0986258, 0.160961, 0.264059, 0.436697, 0.724421, 1.20397", \
            "0.0239009, 0.0306257, 0.0355628, 0.0434209, 0.0595582, 0.0996957, 0.160982, 0.264073, 0.436705, 0.724431, 1.20397", \
            "0.0349979, 0.044267, 0.051325, 0.062012, 0.0784193, 0.110855, 0.164604, 0.264114, 0.436728, 0.724434, 1.20399", \
            "0.0508533, 0.064501, 0.0749279, 0.0909759, 0.114665, 0.148389, 0.190718, 0.27552, 0.437248, 0.724446, 1.20399", \
            "0.0773849, 0.0964934, 0.111652, 0.135458, 0.170737, 0.21997, 0.26879, 0.336566, 0.470387, 0.729933, 1.20399", \
            "0.122484, 0.148777, 0.169958, 0.204043, 0.255745, 0.32971, 0.402348, 0.492066, 0.608286, 0.816742, 1.23", \
            "0.163487, 0.194545, 0.220046, 0.261748, 0.325594, 0.418398, 0.51086, 0.624521, 0.766639, 0.956396, 1.3185", \
            "0.202782, 0.237312, 0.266256, 0.313983, 0.387755, 0.496005, 0.60521, 0.740264, 0.907716, 1.11824, 1.4429" \
          );
        }
        cell_fall (delay_template_0) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038625, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0153829, 0.0189481, 0.0223524, 0.0289418, 0.0417672, 0.0670476, 0.101317, 0.157896, 0.252569, 0.410317, 0.673206", \
            "0.0253718, 0.0324714, 0.0378466, 0.0461308, 0.0591362, 0.0845268, 0.118891, 0.175545, 0.270273, 0.428057, 0.690969", \
            "0.0315948, 0.0413417, 0.0487189, 0.0600624, 0.0765824, 0.102182, 0.136561, 0.193249, 0.288006, 0.445813, 0.708741", \
            "0.0402467, 0.0538737, 0.0643373, 0.0805991, 0.104259, 0.137126, 0.171875, 0.22851, 0.32327, 0.481093, 0.744037", \
            "0.0520574, 0.0712333, 0.0860817, 0.109719, 0.144368, 0.192806, 0.240155, 0.299756, 0.394393, 0.552145, 0.815058", \
            "0.0673634, 0.0939737, 0.115033, 0.148797, 0.19958, 0.271787, 0.342677, 0.429613, 0.537589, 0.694992, 0.957659", \
            "0.0868936, 0.123341, 0.152598, 0.200021, 0.272767, 0.378686, 0.484888, 0.616151, 0.778514, 0.978095, 1.24362", \
            "0.100632, 0.144036, 0.179176, 0.236656, 0.325549, 0.456628, 0.589787, 0.756286, 0.963394, 1.21745, 1.52974", \
            "0.111715, 0.160537, 0.200413, 0.266017, 0.368097, 0.519839, 0.675343, 0.871445, 1.1172, 1.41937, 1.78968" \
          );
        }
        fall_transition (delay_template_0) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038625, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00628407, 0.00965179, 0.0136594, 0.0221506, 0.0391434, 0.0731251, 0.119426, 0.195999, 0.324219, 0.537919, 0.894085", \
            "0.0143412, 0.018162, 0.0211405, 0.0265196, 0.0404415, 0.0731337, 0.119437, 0.196005, 0.324224, 0.537918, 0.894082", \
            "0.0207289, 0.0258937, 0.0298037, 0.0360486, 0.0469034, 0.0750598, 0.119467, 0.196007, 0.32423, 0.537923, 0.894086", \
            "0.0312752, 0.0388191, 0.0444691, 0.0529006, 0.0658741, 0.0876582, 0.124886, 0.196371, 0.324269, 0.537937, 0.894104", \
            "0.0473174, 0.0587806, 0.0674096, 0.0804718, 0.0991144, 0.125149, 0.153706, 0.211651, 0.326702, 0.537958, 0.89411", \
            "0.0736448, 0.0904628, 0.103567, 0.123507, 0.152132, 0.191145, 0.229106, 0.277481, 0.366781, 0.549314, 0.894107", \
            "0.118714, 0.142955, 0.161965, 0.191742, 0.23536, 0.295663, 0.353474, 0.423597, 0.511981, 0.648564, 0.935015", \
            "0.159761, 0.188987, 0.212438, 0.249636, 0.304772, 0.38207, 0.456907, 0.547065, 0.657704, 0.797139, 1.03579", \
            "0.199099, 0.232132, 0.25903, 0.302203, 0.366977, 0.45873, 0.548284, 0.656618, 0.788363, 0.950808, 1.17002" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00671848;
      rise_capacitance : 0.00671753;
      fall_capacitance : 0.00671943;
      max_transition : 2.5074;
    }
  }
  cell (sg13g2_nand2_2) {
    area : 10.8864;
    pin (Y) {
      direction : output;
      function : "!(A&B)";
      max_capacitance : 0.6;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038625, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0181996, 0.0225899, 0.0268436, 0.0351, 0.0512022, 0.0829628, 0.126016, 0.197096, 0.316034, 0.514213, 0.844479", \
            "0.0296017, 0.0368372, 0.0425338, 0.0514923, 0.0676576, 0.0995811, 0.142761, 0.21394, 0.33295, 0.531173, 0.861468", \
            "0.0362587, 0.0460462, 0.0538062, 0.0661178, 0.0844092, 0.116342, 0.15957, 0.230809, 0.349864, 0.548125, 0.878441", \
            "0.041097, 0.0529799, 0.0623701, 0.0774143, 0.0998383, 0.133101, 0.176317, 0.247585, 0.366663, 0.564953, 0.89529", \
            "0.0448995, 0.0585234, 0.0694295, 0.0868747, 0.112903, 0.149864, 0.193108, 0.264389, 0.383485, 0.581791, 0.912142", \
            "0.0553073, 0.0742037, 0.0896558, 0.114627, 0.152539, 0.206531, 0.260076, 0.332113, 0.451226, 0.64954, 0.979915", \
            "0.0660225, 0.0921718, 0.113668, 0.149102, 0.203846, 0.283537, 0.363017, 0.461467, 0.587277, 0.785622, 1.11594", \
            "0.0733516, 0.109083, 0.13883, 0.188264, 0.265796, 0.381244, 0.498935, 0.646164, 0.829977, 1.05768, 1.38824", \
            "0.0731148, 0.115836, 0.151591, 0.211318, 0.305631, 0.447437, 0.593893, 0.779354, 1.01249, 1.30088, 1.66055", \
            "0.0692172, 0.117525, 0.158152, 0.226291, 0.334345, 0.4978, 0.667835, 0.885125, 1.16051, 1.5022, 1.92406" \
          );
        }
        rise_transition (delay_template_1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038625, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00998353, 0.0152546, 0.0209679, 0.0324042, 0.0552772, 0.101035, 0.163376, 0.266474, 0.439114, 0.726847, 1.2064", \
            "0.0195294, 0.0237129, 0.0270372, 0.0355698, 0.0558548, 0.10105, 0.163381, 0.266481, 0.439121, 0.726844, 1.2064", \
            "0.0272198, 0.0327072, 0.0372765, 0.0446177, 0.0612594, 0.101887, 0.163397, 0.266493, 0.439126, 0.726855, 1.2064", \
            "0.0338201, 0.0405915, 0.0461218, 0.0549864, 0.069787, 0.106073, 0.163887, 0.266486, 0.439131, 0.726858, 1.20641", \
            "0.0396009, 0.0475396, 0.053801, 0.0641337, 0.0797306, 0.112552, 0.166627, 0.26653, 0.439143, 0.726872, 1.2064", \
            "0.0583063, 0.070254, 0.0796319, 0.0945224, 0.117028, 0.149784, 0.192396, 0.277513, 0.439636, 0.726878, 1.2064", \
            "0.0889308, 0.105648, 0.119471, 0.141573, 0.175098, 0.222672, 0.270737, 0.338148, 0.472238, 0.73217, 1.20642", \
            "0.139097, 0.163063, 0.182747, 0.214997, 0.264425, 0.335853, 0.406677, 0.494926, 0.61017, 0.818662, 1.23214", \
            "0.183809, 0.21269, 0.236837, 0.276675, 0.338194, 0.428029, 0.5181, 0.629462, 0.769813, 0.958578, 1.32057", \
            "0.225874, 0.25866, 0.286293, 0.332303, 0.403927, 0.509134, 0.615546, 0.747781, 0.912677, 1.1213, 1.4452" \
          );
        }
        cell_fall (delay_template_1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038625, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0235167, 0.0302068, 0.0366567, 0.049183, 0.073641, 0.121916, 0.187372, 0.295443, 0.476279, 0.777595, 1.27974", \
            "0.0362579, 0.0445814, 0.0512565, 0.0636745, 0.0882564, 0.1368, 0.202458, 0.31069, 0.491639, 0.793032, 1.29522", \
            "0.0446965, 0.0555864, 0.0644582, 0.0790271, 0.103504, 0.152008, 0.217724, 0.326039, 0.507063, 0.80851, 1.31074", \
            "0.0512485, 0.064217, 0.0748262, 0.0921316, 0.118989, 0.167325, 0.23301, 0.341345, 0.522408, 0.823894, 1.32615", \
            "0.0567357, 0.07149, 0.0835962, 0.103392, 0.133884, 0.182804, 0.248407, 0.356716, 0.537793, 0.839299, 1.34158", \
            "0.0738292, 0.0939157, 0.110647, 0.138092, 0.18078, 0.243822, 0.311083, 0.419018, 0.599926, 0.901386, 1.40367", \
            "0.0978316, 0.125049, 0.14781, 0.185817, 0.245743, 0.33519, 0.427198, 0.545735, 0.725706, 1.02658, 1.52855", \
            "0.131639, 0.168357, 0.199254, 0.25119, 0.333973, 0.459965, 0.591329, 0.759767, 0.977436, 1.27925, 1.77971", \
            "0.157791, 0.201459, 0.238295, 0.300413, 0.399869, 0.552391, 0.713184, 0.921047, 1.18936, 1.53381, 2.03273", \
            "0.180322, 0.229486, 0.271153, 0.34159, 0.454706, 0.628784, 0.813454, 1.05402, 1.3659, 1.76491, 2.28724" \
          );
        }
        fall_transition (delay_template_1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.1353, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038625, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0135833, 0.0215999, 0.0296015, 0.0455788, 0.0775152, 0.141372, 0.228367, 0.372244, 0.613151, 1.01466, 1.68384", \
            "0.0210864, 0.0264583, 0.0325568, 0.0464613, 0.0775284, 0.141376, 0.228375, 0.372249, 0.613152, 1.01466, 1.68384", \
            "0.0282425, 0.0353861, 0.0411561, 0.0524845, 0.0795268, 0.141404, 0.228394, 0.372255, 0.61316, 1.01466, 1.68384", \
            "0.0345076, 0.0430354, 0.0498826, 0.0611449, 0.085053, 0.142345, 0.228418, 0.372265, 0.613165, 1.01467, 1.68384", \
            "0.0402939, 0.0497183, 0.0574948, 0.0704395, 0.0923718, 0.145743, 0.228502, 0.372267, 0.613169, 1.01468, 1.68384", \
            "0.0585848, 0.0721804, 0.0829837, 0.10035, 0.12774, 0.172211, 0.242018, 0.374093, 0.613189, 1.01468, 1.68385", \
            "0.0885094, 0.106992, 0.122321, 0.147262, 0.185817, 0.242642, 0.303766, 0.411482, 0.623133, 1.01468, 1.68385", \
            "0.137681, 0.163499, 0.184817, 0.219963, 0.274881, 0.356102, 0.439315, 0.548133, 0.717471, 1.0524, 1.68496", \
            "0.181617, 0.212721, 0.238497, 0.281175, 0.348132, 0.448297, 0.551287, 0.682913, 0.85779, 1.14879, 1.72406", \
            "0.223081, 0.258203, 0.287587, 0.336465, 0.413409, 0.529175, 0.649026, 0.801846, 1.00048, 1.27704, 1.80267" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_template_2) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0215687, 0.0301899, 0.0384218, 0.0545324, 0.0863412, 0.129445, 0.200579, 0.319563, 0.517778, 0.848072", \
            "0.0358092, 0.04665, 0.0550045, 0.0711873, 0.103092, 0.146264, 0.21745, 0.336471, 0.534712, 0.865022", \
            "0.0451048, 0.0597733, 0.070806, 0.0880497, 0.119979, 0.163172, 0.234382, 0.353423, 0.551681, 0.882003", \
            "0.0577946, 0.0783837, 0.0940178, 0.118098, 0.15366, 0.196876, 0.268083, 0.387134, 0.585399, 0.91573", \
            "0.0739726, 0.103072, 0.125492, 0.160706, 0.212217, 0.264263, 0.335982, 0.455017, 0.653261, 0.983578", \
            "0.0930264, 0.133564, 0.165475, 0.216407, 0.292495, 0.369693, 0.466344, 0.591267, 0.789494, 1.11972", \
            "0.112459, 0.168223, 0.21286, 0.28501, 0.395283, 0.509567, 0.654005, 0.835645, 1.06179, 1.3922", \
            "0.121858, 0.188911, 0.242768, 0.330431, 0.465789, 0.607905, 0.789751, 1.02001, 1.30627, 1.66466", \
            "0.126559, 0.202735, 0.264082, 0.364397, 0.520158, 0.685024, 0.897918, 1.16977, 1.50881, 1.92875" \
          );
        }
        rise_transition (delay_template_2) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0129969, 0.0245401, 0.0360211, 0.0589563, 0.104792, 0.167199, 0.270375, 0.443087, 0.730897, 1.21053", \
            "0.0209571, 0.0289769, 0.0383145, 0.0593036, 0.104802, 0.167209, 0.270379, 0.44309, 0.730899, 1.21053", \
            "0.0287306, 0.0385771, 0.0462947, 0.0639415, 0.105471, 0.167221, 0.270385, 0.443096, 0.730903, 1.21053", \
            "0.0418946, 0.0555566, 0.06561, 0.0813212, 0.115392, 0.17016, 0.270431, 0.443119, 0.730905, 1.21054", \
            "0.0618526, 0.0820241, 0.0964706, 0.118516, 0.151136, 0.194849, 0.280775, 0.443544, 0.73091, 1.21055", \
            "0.0922413, 0.122226, 0.144166, 0.17715, 0.22439, 0.2722, 0.340421, 0.475439, 0.735998, 1.21054", \
            "0.139906, 0.184249, 0.216794, 0.266529, 0.337817, 0.408416, 0.496495, 0.61201, 0.821611, 1.2359", \
            "0.180792, 0.235775, 0.276475, 0.338993, 0.429572, 0.519756, 0.631087, 0.771409, 0.960711, 1.32375", \
            "0.218155, 0.282172, 0.329564, 0.402781, 0.509584, 0.616704, 0.749192, 0.914164, 1.12287, 1.44787" \
          );
        }
        cell_fall (delay_template_2) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0287604, 0.0416405, 0.0540159, 0.0783327, 0.126505, 0.19191, 0.299949, 0.480764, 0.782068, 1.28421", \
            "0.0423954, 0.0559197, 0.0683545, 0.0928615, 0.141294, 0.206873, 0.315044, 0.495951, 0.797315, 1.29949", \
            "0.0520585, 0.068712, 0.0823492, 0.1069, 0.155436, 0.221126, 0.329394, 0.510381, 0.811799, 1.31401", \
            "0.0656518, 0.0881278, 0.10549, 0.134232, 0.183491, 0.249311, 0.357714, 0.538828, 0.840344, 1.34262", \
            "0.083261, 0.115756, 0.140078, 0.178232, 0.237925, 0.306008, 0.414629, 0.595926, 0.897598, 1.4", \
            "0.106161, 0.15305, 0.18803, 0.242369, 0.323476, 0.409863, 0.528652, 0.710452, 1.01239, 1.51498", \
            "0.140901, 0.205374, 0.254398, 0.331507, 0.446737, 0.566128, 0.72221, 0.934819, 1.24182, 1.74485", \
            "0.168576, 0.24612, 0.305382, 0.399124, 0.540395, 0.687049, 0.876408, 1.12706, 1.46863, 1.97468", \
            "0.192127, 0.280451, 0.348239, 0.455836, 0.618628, 0.78833, 1.00718, 1.29331, 1.6743, 2.20418" \
          );
        }
        fall_transition (delay_template_2) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0135956, 0.0295973, 0.0455785, 0.0775152, 0.141372, 0.228367, 0.372244, 0.613151, 1.01466, 1.68384", \
            "0.0166947, 0.0306721, 0.0457592, 0.0775354, 0.141386, 0.228377, 0.37225, 0.613154, 1.01466, 1.68384", \
            "0.0221133, 0.0357581, 0.0491699, 0.0785977, 0.141392, 0.228392, 0.372255, 0.61316, 1.01466, 1.68384", \
            "0.0326053, 0.0478976, 0.0614774, 0.0869861, 0.144305, 0.228476, 0.372279, 0.61316, 1.01468, 1.68385", \
            "0.0513309, 0.0702094, 0.0855539, 0.112574, 0.162841, 0.238112, 0.373941, 0.613173, 1.01468, 1.68385", \
            "0.0838303, 0.108451, 0.12832, 0.160889, 0.215746, 0.283352, 0.401245, 0.621493, 1.01468, 1.68385", \
            "0.134047, 0.169231, 0.196904, 0.241262, 0.310515, 0.388358, 0.503041, 0.691253, 1.04477, 1.68593", \
            "0.175546, 0.218837, 0.253274, 0.308161, 0.391711, 0.481829, 0.607775, 0.796729, 1.11637, 1.71741", \
            "0.213532, 0.263254, 0.303214, 0.367135, 0.463894, 0.566295, 0.704844, 0.904676, 1.21244, 1.77628" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00664163;
      rise_capacitance : 0.00664096;
      fall_capacitance : 0.0066423;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00648592;
      rise_capacitance : 0.00655233;
      fall_capacitance : 0.00641951;
      max_transition : 2.5074;
    }
  }
}
