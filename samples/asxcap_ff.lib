/* written by asxcap nldm --corner ff from ngspice runs of the kit's cell netlists;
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
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 2.5074");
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
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
    index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (delay_template_3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
    index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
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
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 2.5074");
          index_2 ("0.001, 0.0038625, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0120435, 0.0156014, 0.0182316, 0.0234333, 0.0336809, 0.0538945, 0.0812534, 0.126384, 0.201866, 0.327615, 0.537161", \
            "0.0177293, 0.0242612, 0.0293664, 0.0374147, 0.0493244, 0.0695095, 0.0969107, 0.142094, 0.217629, 0.343417, 0.55299", \
            "0.0209604, 0.0293177, 0.0359554, 0.0466075, 0.0625544, 0.085393, 0.11275, 0.157922, 0.233456, 0.359257, 0.568843", \
            "0.0250287, 0.036018, 0.0448197, 0.0591054, 0.0809113, 0.112592, 0.144361, 0.189546, 0.265021, 0.390786, 0.600356", \
            "0.0295908, 0.0440622, 0.0558534, 0.0751855, 0.105226, 0.149774, 0.195017, 0.251984, 0.328726, 0.454398, 0.663863", \
            "0.0334968, 0.0529354, 0.0687405, 0.0948024, 0.135747, 0.197562, 0.261916, 0.344101, 0.44866, 0.582288, 0.791597", \
            "0.0346841, 0.0575538, 0.0763004, 0.107326, 0.15628, 0.230697, 0.308903, 0.410118, 0.540186, 0.704165, 0.91948", \
            "0.0345399, 0.0601475, 0.0812712, 0.11631, 0.171834, 0.25648, 0.34599, 0.462674, 0.614031, 0.805897, 1.04716", \
            "0.0281416, 0.0610877, 0.0888691, 0.135583, 0.210271, 0.325323, 0.448009, 0.609899, 0.8238, 1.10093, 1.45368" \
          );
        }
        rise_transition (delay_template_0) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 2.5074");
          index_2 ("0.001, 0.0038625, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00748817, 0.00973106, 0.0126349, 0.0192796, 0.0339039, 0.0632305, 0.103188, 0.169272, 0.279921, 0.464343, 0.771712", \
            "0.0146473, 0.018895, 0.0222208, 0.027483, 0.0380682, 0.063938, 0.103195, 0.169273, 0.27993, 0.464346, 0.771707", \
            "0.0195082, 0.0255959, 0.0300118, 0.0370565, 0.0476022, 0.069392, 0.104772, 0.169295, 0.27994, 0.464355, 0.771719", \
            "0.0278168, 0.0355365, 0.0416544, 0.051933, 0.0663223, 0.0877385, 0.116971, 0.173713, 0.279965, 0.46438, 0.771722", \
            "0.0416331, 0.0527594, 0.0607952, 0.0743, 0.094805, 0.124709, 0.15526, 0.201481, 0.292779, 0.465229, 0.771727", \
            "0.0655041, 0.0796564, 0.0910261, 0.109444, 0.138336, 0.180919, 0.224416, 0.279665, 0.356055, 0.500765, 0.778261", \
            "0.086584, 0.10328, 0.117054, 0.139511, 0.174322, 0.226293, 0.279975, 0.348496, 0.436255, 0.564544, 0.814233", \
            "0.10681, 0.125555, 0.141004, 0.166643, 0.206536, 0.266347, 0.328438, 0.408049, 0.509973, 0.641639, 0.869509", \
            "0.184686, 0.207669, 0.227892, 0.262351, 0.317281, 0.400452, 0.487639, 0.600713, 0.747756, 0.935124, 1.1737" \
          );
        }
        cell_fall (delay_template_0) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 2.5074");
          index_2 ("0.001, 0.0038625, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0118169, 0.0149727, 0.0173073, 0.021706, 0.0303062, 0.047226, 0.0701214, 0.107891, 0.171067, 0.276318, 0.45171", \
            "0.0184684, 0.0243395, 0.0289295, 0.0361076, 0.0467375, 0.0637542, 0.0866975, 0.124521, 0.187742, 0.293026, 0.468438", \
            "0.022581, 0.0302997, 0.0362907, 0.0458928, 0.0601692, 0.0805028, 0.103433, 0.141239, 0.204469, 0.30976, 0.485184", \
            "0.0283839, 0.0386743, 0.0468508, 0.0599239, 0.0796659, 0.108048, 0.136411, 0.174611, 0.237786, 0.343056, 0.518465", \
            "0.0363247, 0.0502261, 0.0613329, 0.0793774, 0.107008, 0.147433, 0.188139, 0.239041, 0.305057, 0.410172, 0.58549", \
            "0.0468433, 0.0656235, 0.0809027, 0.105639, 0.144148, 0.201323, 0.259924, 0.334045, 0.427686, 0.545227, 0.720256", \
            "0.0546981, 0.0769172, 0.0950451, 0.124837, 0.171378, 0.24095, 0.312966, 0.404984, 0.522134, 0.668838, 0.855288", \
            "0.0611814, 0.0861257, 0.106604, 0.14045, 0.193529, 0.273368, 0.356446, 0.463304, 0.600317, 0.772579, 0.988", \
            "0.0812009, 0.113564, 0.140633, 0.186126, 0.258427, 0.368687, 0.484864, 0.636062, 0.832965, 1.08486, 1.40241" \
          );
        }
        fall_transition (delay_template_0) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 2.5074");
          index_2 ("0.001, 0.0038625, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00603795, 0.00788082, 0.0101269, 0.0153205, 0.0268583, 0.0501439, 0.0818723, 0.134347, 0.222214, 0.368662, 0.612742", \
            "0.0125331, 0.0162664, 0.0190001, 0.0233743, 0.03128, 0.0511549, 0.0818888, 0.134351, 0.222219, 0.368667, 0.612737", \
            "0.0175136, 0.0223641, 0.0262642, 0.0319819, 0.0406733, 0.0569743, 0.0840761, 0.134387, 0.222233, 0.368677, 0.612748", \
            "0.0258201, 0.0324637, 0.0375562, 0.0460908, 0.0580967, 0.0753102, 0.0967768, 0.140109, 0.222541, 0.36869, 0.612768", \
            "0.0396855, 0.0491479, 0.0568509, 0.0679179, 0.0850966, 0.109571, 0.134282, 0.168927, 0.237638, 0.370901, 0.612773", \
            "0.0638349, 0.076744, 0.0870896, 0.103443, 0.127782, 0.163075, 0.198754, 0.24363, 0.302702, 0.410325, 0.623279", \
            "0.0852171, 0.10106, 0.113553, 0.133689, 0.163939, 0.207616, 0.251913, 0.307762, 0.379026, 0.47587, 0.663138", \
            "0.10572, 0.123515, 0.13798, 0.161276, 0.19648, 0.247404, 0.298949, 0.364304, 0.447292, 0.553338, 0.72075", \
            "0.184171, 0.206825, 0.226223, 0.258597, 0.308755, 0.382355, 0.457094, 0.551758, 0.672859, 0.825735, 1.01933" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00712909;
      rise_capacitance : 0.00712758;
      fall_capacitance : 0.0071306;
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
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0322939, 0.0572274, 0.0779879, 0.105419, 0.150588, 0.22609, 0.351849, 0.561401", \
            "0.0481141, 0.0729691, 0.0937378, 0.121202, 0.166412, 0.241945, 0.367727, 0.577291", \
            "0.0600096, 0.0861446, 0.10681, 0.134242, 0.179424, 0.254963, 0.380747, 0.590314", \
            "0.0772099, 0.105614, 0.126512, 0.15387, 0.198925, 0.27437, 0.400102, 0.609644", \
            "0.101454, 0.133765, 0.154929, 0.182074, 0.227073, 0.302444, 0.427992, 0.637435", \
            "0.134998, 0.173215, 0.195685, 0.222939, 0.267678, 0.342797, 0.468296, 0.677547", \
            "0.180922, 0.226625, 0.253046, 0.281864, 0.327099, 0.402513, 0.527996, 0.737081", \
            "0.243939, 0.298328, 0.331698, 0.365705, 0.413708, 0.491057, 0.619019, 0.829968" \
          );
        }
        rise_transition (delay_template_1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0080094, 0.0359902, 0.0653625, 0.105184, 0.171222, 0.281853, 0.466262, 0.773622", \
            "0.00901342, 0.0361419, 0.0654058, 0.105193, 0.171228, 0.281856, 0.466265, 0.773623", \
            "0.0112172, 0.0369696, 0.065664, 0.10524, 0.17125, 0.281864, 0.466268, 0.773627", \
            "0.0147761, 0.0389917, 0.0669617, 0.105895, 0.171443, 0.281871, 0.466295, 0.77363", \
            "0.0203603, 0.0434237, 0.0695347, 0.107286, 0.172311, 0.282442, 0.466501, 0.773647", \
            "0.0290906, 0.0530716, 0.0754116, 0.110768, 0.174109, 0.283572, 0.467233, 0.774104", \
            "0.042847, 0.0687656, 0.0890517, 0.120562, 0.180438, 0.28749, 0.469762, 0.775436", \
            "0.0648426, 0.093551, 0.114987, 0.143103, 0.197638, 0.300557, 0.480502, 0.783221" \
          );
        }
        cell_fall (delay_template_1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0360827, 0.0597515, 0.0776086, 0.100742, 0.138642, 0.201896, 0.307193, 0.482611", \
            "0.0514233, 0.0749659, 0.0928598, 0.11603, 0.153964, 0.217241, 0.322553, 0.497983", \
            "0.0632563, 0.0880456, 0.10596, 0.129107, 0.167023, 0.230295, 0.335607, 0.511037", \
            "0.0797693, 0.106738, 0.125181, 0.148434, 0.18627, 0.249434, 0.354677, 0.530063", \
            "0.101852, 0.1323, 0.151307, 0.174647, 0.212519, 0.275799, 0.38085, 0.556081", \
            "0.130159, 0.165756, 0.186327, 0.210174, 0.248028, 0.311013, 0.416136, 0.591398", \
            "0.164783, 0.207066, 0.231272, 0.257136, 0.296038, 0.359588, 0.464833, 0.639869", \
            "0.204254, 0.25469, 0.285055, 0.315793, 0.358314, 0.424429, 0.532522, 0.710111" \
          );
        }
        fall_transition (delay_template_1) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.00856623, 0.0312299, 0.0540768, 0.0853552, 0.137605, 0.225395, 0.37181, 0.615871", \
            "0.0091447, 0.0314202, 0.0541515, 0.0853855, 0.137616, 0.225399, 0.371813, 0.615872", \
            "0.0114118, 0.0325165, 0.0545352, 0.0855353, 0.13765, 0.225415, 0.371815, 0.615877", \
            "0.0150803, 0.0350778, 0.0566908, 0.0867662, 0.138141, 0.225513, 0.371848, 0.615878", \
            "0.0208057, 0.0398696, 0.0600123, 0.0890174, 0.139647, 0.226504, 0.372346, 0.615907", \
            "0.0295691, 0.0486884, 0.0666895, 0.0935919, 0.142407, 0.228231, 0.373588, 0.616896", \
            "0.0430805, 0.0642483, 0.0805313, 0.104574, 0.1503, 0.233407, 0.376862, 0.618918", \
            "0.0645682, 0.0879659, 0.105389, 0.127442, 0.169181, 0.248787, 0.389806, 0.628775" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.0103061;
      rise_capacitance : 0.0103043;
      fall_capacitance : 0.010308;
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
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0480017, 0.0909526, 0.131909, 0.188407, 0.281492, 0.437111, 0.696316, 1.12822", \
            "0.0766016, 0.118899, 0.159868, 0.216505, 0.309749, 0.465512, 0.724819, 1.15679", \
            "0.0961958, 0.138334, 0.179164, 0.235714, 0.328971, 0.484768, 0.744118, 1.17612", \
            "0.124028, 0.166926, 0.207368, 0.263665, 0.356803, 0.512567, 0.771929, 1.20396", \
            "0.162469, 0.207808, 0.247899, 0.303975, 0.396828, 0.552313, 0.811595, 1.2436", \
            "0.21593, 0.266618, 0.306592, 0.362244, 0.454873, 0.610191, 0.869141, 1.30091", \
            "0.257131, 0.312567, 0.353321, 0.408791, 0.501239, 0.656501, 0.915391, 1.34696", \
            "0.292408, 0.351809, 0.394001, 0.449492, 0.541889, 0.697203, 0.956144, 1.38768" \
          );
        }
        rise_transition (delay_template_2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0204469, 0.0772815, 0.1344, 0.21397, 0.345574, 0.565946, 0.93324, 1.5454", \
            "0.0214529, 0.077425, 0.134456, 0.213996, 0.345596, 0.565958, 0.933248, 1.54541", \
            "0.0236016, 0.0776747, 0.134586, 0.214091, 0.345644, 0.565992, 0.933262, 1.54542", \
            "0.0278532, 0.0787265, 0.134799, 0.214228, 0.345711, 0.566067, 0.93329, 1.54542", \
            "0.0342597, 0.0817863, 0.136266, 0.214864, 0.345983, 0.566148, 0.933324, 1.54547", \
            "0.0437668, 0.0890258, 0.139868, 0.216855, 0.347391, 0.566901, 0.933667, 1.54554", \
            "0.0522597, 0.0970515, 0.144756, 0.219352, 0.34904, 0.568341, 0.934392, 1.54588", \
            "0.0592597, 0.105009, 0.150428, 0.22266, 0.350851, 0.569902, 0.935675, 1.5464" \
          );
        }
        cell_fall (delay_template_2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0577311, 0.080439, 0.0981466, 0.121506, 0.159461, 0.22271, 0.327993, 0.503395", \
            "0.078834, 0.10209, 0.119976, 0.143418, 0.181414, 0.244684, 0.349978, 0.525388", \
            "0.0918836, 0.116671, 0.135317, 0.159143, 0.197225, 0.260465, 0.365736, 0.541132", \
            "0.109161, 0.136358, 0.155763, 0.17997, 0.218474, 0.282172, 0.387423, 0.562745", \
            "0.131464, 0.163032, 0.184027, 0.20924, 0.24818, 0.311834, 0.417448, 0.593151", \
            "0.158139, 0.19614, 0.22047, 0.248154, 0.289083, 0.354208, 0.460501, 0.636216", \
            "0.173582, 0.216391, 0.243688, 0.273824, 0.316969, 0.384178, 0.492644, 0.669815", \
            "0.183148, 0.229853, 0.259741, 0.292285, 0.337696, 0.407029, 0.517904, 0.697691" \
          );
        }
        fall_transition (delay_template_2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0144962, 0.036367, 0.0579872, 0.0887308, 0.140487, 0.228011, 0.374353, 0.618392", \
            "0.0157959, 0.0369448, 0.0582698, 0.0888805, 0.140555, 0.228043, 0.374383, 0.61842", \
            "0.0179887, 0.0391101, 0.0602122, 0.0901955, 0.141229, 0.228205, 0.374408, 0.618444", \
            "0.0221062, 0.0425697, 0.0631671, 0.092317, 0.142953, 0.229364, 0.375069, 0.6185", \
            "0.029015, 0.0504148, 0.0688646, 0.0965161, 0.145437, 0.230989, 0.376364, 0.619635", \
            "0.0394526, 0.0621779, 0.0805231, 0.106608, 0.153548, 0.23664, 0.379747, 0.621755", \
            "0.0479804, 0.0727158, 0.0910193, 0.116687, 0.1626, 0.244762, 0.386481, 0.626198", \
            "0.0558724, 0.0816548, 0.100755, 0.126412, 0.171522, 0.253232, 0.394786, 0.633279" \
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
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0391036, 0.0809687, 0.121648, 0.178004, 0.271004, 0.426571, 0.68574, 1.11761", \
            "0.058775, 0.103623, 0.144527, 0.201063, 0.294213, 0.449896, 0.709147, 1.14107", \
            "0.0693767, 0.123165, 0.165706, 0.222368, 0.315611, 0.471375, 0.730692, 1.16266", \
            "0.0821899, 0.151416, 0.203005, 0.264896, 0.358631, 0.5145, 0.773865, 1.20587", \
            "0.0986863, 0.189827, 0.255785, 0.332475, 0.441274, 0.601516, 0.860892, 1.29279", \
            "0.121205, 0.241268, 0.327581, 0.426366, 0.563283, 0.757215, 1.03583, 1.4678", \
            "0.135772, 0.278061, 0.379941, 0.495889, 0.655096, 0.87759, 1.19117, 1.64358", \
            "0.146058, 0.306863, 0.421866, 0.552348, 0.730635, 0.977759, 1.32232, 1.81153" \
          );
        }
        rise_transition (delay_template_2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0257039, 0.0834089, 0.140718, 0.220423, 0.352156, 0.57265, 0.94006, 1.55234", \
            "0.0329679, 0.0852063, 0.140803, 0.220435, 0.352165, 0.572652, 0.940065, 1.55234", \
            "0.0437003, 0.0946839, 0.146055, 0.221899, 0.352175, 0.572671, 0.940067, 1.55235", \
            "0.0628349, 0.119266, 0.168048, 0.236653, 0.35841, 0.572954, 0.940083, 1.55235", \
            "0.0956721, 0.162342, 0.216775, 0.286152, 0.396051, 0.593253, 0.943757, 1.55235", \
            "0.144608, 0.231835, 0.297564, 0.377414, 0.496736, 0.681372, 0.999084, 1.57", \
            "0.185404, 0.28941, 0.36566, 0.455517, 0.58624, 0.783392, 1.08923, 1.6272", \
            "0.222303, 0.340671, 0.426275, 0.525532, 0.666939, 0.876446, 1.19341, 1.70772" \
          );
        }
        cell_fall (delay_template_2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0316562, 0.0648926, 0.0966209, 0.140388, 0.212448, 0.332848, 0.533313, 0.867277", \
            "0.0531535, 0.0900345, 0.121981, 0.165892, 0.238067, 0.358551, 0.559075, 0.893077", \
            "0.0667367, 0.112083, 0.146664, 0.19075, 0.263003, 0.383548, 0.584113, 0.918144", \
            "0.0851382, 0.145221, 0.188496, 0.2392, 0.313182, 0.433842, 0.63446, 0.96851", \
            "0.111189, 0.192335, 0.249836, 0.315048, 0.405354, 0.53472, 0.735595, 1.06966", \
            "0.147743, 0.257545, 0.335741, 0.423554, 0.54227, 0.705698, 0.934292, 1.27222", \
            "0.175352, 0.306639, 0.400446, 0.505799, 0.647494, 0.840109, 1.10348, 1.47302", \
            "0.198196, 0.347317, 0.454147, 0.574183, 0.735474, 0.953506, 1.24839, 1.65455" \
          );
        }
        fall_transition (delay_template_2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0212082, 0.0638113, 0.106352, 0.165583, 0.263496, 0.427385, 0.700462, 1.15551", \
            "0.0292515, 0.0666594, 0.106964, 0.16561, 0.263505, 0.427397, 0.700468, 1.15551", \
            "0.039665, 0.0773908, 0.113807, 0.168368, 0.263673, 0.427413, 0.700481, 1.15552", \
            "0.0592288, 0.101675, 0.1377, 0.186032, 0.272992, 0.429, 0.700475, 1.15553", \
            "0.0914891, 0.144905, 0.185818, 0.237026, 0.315985, 0.455233, 0.708434, 1.15553", \
            "0.140698, 0.215736, 0.267942, 0.328773, 0.417332, 0.552697, 0.775476, 1.18439", \
            "0.18223, 0.27518, 0.338082, 0.408779, 0.507882, 0.653745, 0.876232, 1.25334", \
            "0.2199, 0.328302, 0.400894, 0.48108, 0.590555, 0.747486, 0.980558, 1.34522" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template_2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0480017, 0.0909526, 0.131909, 0.188407, 0.281492, 0.437111, 0.696316, 1.12822", \
            "0.0766016, 0.118899, 0.159868, 0.216505, 0.309749, 0.465512, 0.724819, 1.15679", \
            "0.0961958, 0.138334, 0.179164, 0.235714, 0.328971, 0.484768, 0.744118, 1.17612", \
            "0.124028, 0.166926, 0.207368, 0.264896, 0.358631, 0.5145, 0.773865, 1.20587", \
            "0.162469, 0.207808, 0.255785, 0.332475, 0.441274, 0.601516, 0.860892, 1.29279", \
            "0.21593, 0.266618, 0.327581, 0.426366, 0.563283, 0.757215, 1.03583, 1.4678", \
            "0.257131, 0.312567, 0.379941, 0.495889, 0.655096, 0.87759, 1.19117, 1.64358", \
            "0.292408, 0.351809, 0.421866, 0.552348, 0.730635, 0.977759, 1.32232, 1.81153" \
          );
        }
        rise_transition (delay_template_2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0204469, 0.0772815, 0.1344, 0.21397, 0.345574, 0.565946, 0.93324, 1.5454", \
            "0.0214529, 0.077425, 0.134456, 0.213996, 0.345596, 0.565958, 0.933248, 1.54541", \
            "0.0236016, 0.0776747, 0.134586, 0.214091, 0.345644, 0.565992, 0.933262, 1.54542", \
            "0.0278532, 0.0787265, 0.134799, 0.236653, 0.35841, 0.572954, 0.940083, 1.55235", \
            "0.0342597, 0.0817863, 0.216775, 0.286152, 0.396051, 0.593253, 0.943757, 1.55235", \
            "0.0437668, 0.0890258, 0.297564, 0.377414, 0.496736, 0.681372, 0.999084, 1.57", \
            "0.0522597, 0.0970515, 0.36566, 0.455517, 0.58624, 0.783392, 1.08923, 1.6272", \
            "0.0592597, 0.105009, 0.426275, 0.525532, 0.666939, 0.876446, 1.19341, 1.70772" \
          );
        }
        cell_fall (delay_template_2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0577311, 0.080439, 0.0981466, 0.140388, 0.212448, 0.332848, 0.533313, 0.867277", \
            "0.078834, 0.10209, 0.121981, 0.165892, 0.238067, 0.358551, 0.559075, 0.893077", \
            "0.0918836, 0.116671, 0.146664, 0.19075, 0.263003, 0.383548, 0.584113, 0.918144", \
            "0.109161, 0.145221, 0.188496, 0.2392, 0.313182, 0.433842, 0.63446, 0.96851", \
            "0.131464, 0.192335, 0.249836, 0.315048, 0.405354, 0.53472, 0.735595, 1.06966", \
            "0.158139, 0.257545, 0.335741, 0.423554, 0.54227, 0.705698, 0.934292, 1.27222", \
            "0.175352, 0.306639, 0.400446, 0.505799, 0.647494, 0.840109, 1.10348, 1.47302", \
            "0.198196, 0.347317, 0.454147, 0.574183, 0.735474, 0.953506, 1.24839, 1.65455" \
          );
        }
        fall_transition (delay_template_2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0144962, 0.036367, 0.0579872, 0.165583, 0.263496, 0.427385, 0.700462, 1.15551", \
            "0.0157959, 0.0369448, 0.106964, 0.16561, 0.263505, 0.427397, 0.700468, 1.15551", \
            "0.0179887, 0.0391101, 0.113807, 0.168368, 0.263673, 0.427413, 0.700481, 1.15552", \
            "0.0221062, 0.101675, 0.1377, 0.186032, 0.272992, 0.429, 0.700475, 1.15553", \
            "0.029015, 0.144905, 0.185818, 0.237026, 0.315985, 0.455233, 0.708434, 1.15553", \
            "0.0394526, 0.215736, 0.267942, 0.328773, 0.417332, 0.552697, 0.775476, 1.18439", \
            "0.18223, 0.27518, 0.338082, 0.408779, 0.507882, 0.653745, 0.876232, 1.25334", \
            "0.2199, 0.328302, 0.400894, 0.48108, 0.590555, 0.747486, 0.980558, 1.34522" \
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
            "0.0498831, 0.0603279, 0.07038, 0.090175, 0.129708, 0.185113, 0.277282, 0.432202, 0.690913, 1.12248", \
            "0.0629017, 0.0735335, 0.0838469, 0.104121, 0.144232, 0.199964, 0.292278, 0.447203, 0.705856, 1.13736", \
            "0.0735465, 0.0840564, 0.0944447, 0.114847, 0.155177, 0.2111, 0.303538, 0.458509, 0.717148, 1.14861", \
            "0.0897095, 0.100576, 0.111033, 0.13123, 0.171359, 0.227424, 0.320024, 0.475073, 0.733706, 1.16512", \
            "0.112559, 0.124186, 0.134875, 0.155161, 0.195486, 0.251166, 0.343506, 0.498659, 0.757331, 1.1887", \
            "0.14335, 0.156861, 0.168207, 0.188776, 0.228947, 0.284978, 0.377592, 0.531819, 0.790511, 1.22186", \
            "0.183716, 0.199901, 0.213234, 0.235702, 0.27617, 0.332038, 0.424753, 0.579926, 0.838309, 1.26868", \
            "0.212858, 0.230705, 0.245593, 0.270411, 0.31239, 0.368337, 0.461186, 0.616688, 0.875434, 1.30621", \
            "0.236451, 0.25558, 0.271577, 0.298549, 0.342778, 0.399182, 0.492234, 0.648177, 0.907403, 1.33866" \
          );
        }
        rise_transition (delay_template_3) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0258029, 0.0402855, 0.0546865, 0.0834123, 0.140717, 0.220423, 0.352156, 0.57265, 0.940061, 1.55234", \
            "0.026246, 0.0403954, 0.0547577, 0.0834248, 0.140726, 0.22043, 0.352162, 0.572653, 0.940062, 1.55234", \
            "0.0257734, 0.0399377, 0.0543363, 0.0833248, 0.140751, 0.22044, 0.352167, 0.572657, 0.940065, 1.55234", \
            "0.0259541, 0.0393529, 0.0533909, 0.0820026, 0.139618, 0.219973, 0.352209, 0.572679, 0.940076, 1.55234", \
            "0.0291315, 0.041449, 0.0548021, 0.0815403, 0.13802, 0.218319, 0.350607, 0.572189, 0.940069, 1.55235", \
            "0.0353645, 0.0475426, 0.0595957, 0.084457, 0.138895, 0.217605, 0.349276, 0.57026, 0.93856, 1.55234", \
            "0.0454922, 0.0594579, 0.0707641, 0.0929219, 0.143367, 0.21991, 0.350191, 0.569766, 0.93717, 1.55005", \
            "0.054897, 0.0683995, 0.0804698, 0.102828, 0.149962, 0.223685, 0.352674, 0.571621, 0.937511, 1.54948", \
            "0.0628543, 0.0771173, 0.089737, 0.112473, 0.157659, 0.228649, 0.35565, 0.574135, 0.939361, 1.54985" \
          );
        }
        cell_fall (delay_template_3) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0518194, 0.0587973, 0.0644513, 0.0742452, 0.0918055, 0.115061, 0.152932, 0.216123, 0.32137, 0.496755", \
            "0.0648235, 0.0716856, 0.0773617, 0.0872493, 0.104915, 0.12822, 0.166113, 0.229307, 0.33455, 0.509931", \
            "0.0759208, 0.0832147, 0.0891666, 0.0992893, 0.117107, 0.140467, 0.178378, 0.241569, 0.346807, 0.522177", \
            "0.0915702, 0.0992425, 0.10541, 0.115974, 0.13457, 0.158516, 0.19656, 0.259695, 0.364878, 0.540211", \
            "0.112751, 0.121361, 0.128071, 0.139158, 0.158065, 0.182038, 0.220486, 0.284457, 0.389635, 0.564873", \
            "0.1404, 0.150499, 0.158335, 0.170839, 0.190806, 0.215251, 0.253687, 0.31722, 0.422951, 0.598965", \
            "0.175, 0.187007, 0.196545, 0.211721, 0.234683, 0.26094, 0.300616, 0.364986, 0.470937, 0.646657", \
            "0.198237, 0.211806, 0.222611, 0.239801, 0.265777, 0.294251, 0.335573, 0.401441, 0.509066, 0.685791", \
            "0.215986, 0.230622, 0.242442, 0.261428, 0.290084, 0.320901, 0.364115, 0.43156, 0.541109, 0.719985" \
          );
        }
        fall_transition (delay_template_3) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0145275, 0.0202644, 0.0257657, 0.0365278, 0.0581154, 0.0888053, 0.140521, 0.228028, 0.374372, 0.61842", \
            "0.0149548, 0.0206178, 0.0260147, 0.036635, 0.0581401, 0.0888208, 0.140531, 0.228034, 0.374375, 0.618421", \
            "0.0166363, 0.0221177, 0.0274316, 0.0376333, 0.0586459, 0.0889967, 0.14059, 0.228043, 0.374384, 0.618423", \
            "0.0193335, 0.0244966, 0.029522, 0.0397356, 0.0608729, 0.0908351, 0.141654, 0.228302, 0.374421, 0.618446", \
            "0.0241171, 0.0290877, 0.0336876, 0.0429839, 0.0630567, 0.0924963, 0.143516, 0.230097, 0.375543, 0.618524", \
            "0.0316964, 0.0369876, 0.0415026, 0.0506956, 0.0684551, 0.0958796, 0.145136, 0.231383, 0.377224, 0.620443", \
            "0.0435295, 0.050059, 0.0549532, 0.0635754, 0.0796343, 0.105202, 0.151993, 0.235815, 0.379743, 0.622457", \
            "0.0537836, 0.0604136, 0.065728, 0.0750262, 0.0914115, 0.115307, 0.160453, 0.242924, 0.385513, 0.626069", \
            "0.0625497, 0.069589, 0.075393, 0.0854966, 0.102199, 0.125534, 0.169233, 0.250557, 0.392818, 0.632189" \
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
            "0.0331897, 0.0444332, 0.0551103, 0.0758788, 0.116686, 0.1731, 0.266136, 0.421728, 0.680918, 1.11281", \
            "0.0439058, 0.0554392, 0.0661767, 0.0871292, 0.12824, 0.184892, 0.278124, 0.433858, 0.693145, 1.1251", \
            "0.0503647, 0.0641646, 0.0761618, 0.0974803, 0.138729, 0.195513, 0.288879, 0.444728, 0.704101, 1.13612", \
            "0.0582011, 0.0757335, 0.0904632, 0.115922, 0.159451, 0.216409, 0.309936, 0.465942, 0.725444, 1.15756", \
            "0.0665122, 0.0901496, 0.109484, 0.141931, 0.195231, 0.258248, 0.352506, 0.508667, 0.768306, 1.20053", \
            "0.0756553, 0.107525, 0.133501, 0.176482, 0.245231, 0.32373, 0.433982, 0.595174, 0.854908, 1.28711", \
            "0.0858629, 0.128401, 0.16312, 0.220519, 0.311605, 0.41361, 0.553106, 0.749029, 1.02911, 1.46161", \
            "0.0891939, 0.139876, 0.181319, 0.249826, 0.35816, 0.478736, 0.641799, 0.867277, 1.18303, 1.6369", \
            "0.0887417, 0.146104, 0.193143, 0.270982, 0.393969, 0.530398, 0.713856, 0.965075, 1.31263, 1.80393" \
          );
        }
        rise_transition (delay_template_3) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0200159, 0.0343645, 0.0486703, 0.0772512, 0.134389, 0.213964, 0.345571, 0.565944, 0.93324, 1.5454", \
            "0.0226149, 0.0356217, 0.0492428, 0.0774009, 0.134443, 0.213995, 0.345588, 0.565951, 0.933245, 1.54541", \
            "0.0283227, 0.040995, 0.0533337, 0.0795125, 0.134643, 0.214058, 0.345613, 0.565967, 0.933251, 1.54541", \
            "0.0382186, 0.0525017, 0.0657547, 0.0899041, 0.140349, 0.215736, 0.345684, 0.566008, 0.933263, 1.54542", \
            "0.0587259, 0.074123, 0.0883406, 0.114744, 0.163445, 0.231161, 0.352296, 0.566396, 0.933303, 1.54544", \
            "0.0930381, 0.111412, 0.12805, 0.15797, 0.212288, 0.281489, 0.390787, 0.587237, 0.937213, 1.54548", \
            "0.144892, 0.169642, 0.191439, 0.22947, 0.294203, 0.373398, 0.492349, 0.676557, 0.993228, 1.56347", \
            "0.188711, 0.21803, 0.244121, 0.289344, 0.36437, 0.452933, 0.582606, 0.779207, 1.08421, 1.62114", \
            "0.228861, 0.261802, 0.29145, 0.342794, 0.427199, 0.524984, 0.66467, 0.873023, 1.18921, 1.70221" \
          );
        }
        cell_fall (delay_template_3) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0277123, 0.0365722, 0.0449701, 0.0612326, 0.0930262, 0.136829, 0.208914, 0.329328, 0.529804, 0.863773", \
            "0.0413483, 0.0506162, 0.0589662, 0.07527, 0.107159, 0.151039, 0.223191, 0.343657, 0.544171, 0.878162", \
            "0.0515053, 0.0632856, 0.0731271, 0.0898192, 0.121631, 0.165491, 0.237644, 0.358119, 0.558641, 0.892644", \
            "0.0660447, 0.081422, 0.0945021, 0.116171, 0.150884, 0.194586, 0.266612, 0.38701, 0.587488, 0.921465", \
            "0.0868256, 0.107161, 0.124427, 0.153759, 0.200832, 0.252909, 0.325576, 0.445596, 0.645809, 0.979612", \
            "0.116189, 0.143142, 0.166114, 0.205438, 0.269422, 0.341202, 0.436649, 0.564515, 0.763823, 1.09692", \
            "0.157642, 0.193504, 0.2242, 0.276826, 0.362902, 0.460463, 0.592285, 0.768905, 1.00123, 1.33376", \
            "0.189848, 0.232221, 0.268601, 0.331097, 0.433365, 0.549502, 0.707181, 0.920677, 1.20294, 1.57275", \
            "0.217533, 0.265235, 0.306279, 0.376817, 0.49236, 0.623734, 0.802295, 1.04524, 1.36895, 1.79345" \
          );
        }
        fall_transition (delay_template_3) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.021126, 0.0318737, 0.042532, 0.0638126, 0.106353, 0.165584, 0.263497, 0.427386, 0.700463, 1.15551", \
            "0.0262852, 0.0347943, 0.0440496, 0.0640055, 0.10636, 0.165593, 0.2635, 0.427388, 0.700467, 1.15551", \
            "0.0342485, 0.0429666, 0.0508731, 0.0682558, 0.10709, 0.165614, 0.263509, 0.427398, 0.700467, 1.15551", \
            "0.0470144, 0.0584559, 0.0679163, 0.0839068, 0.116906, 0.169147, 0.263531, 0.42742, 0.700489, 1.15552", \
            "0.0669704, 0.0820995, 0.0947935, 0.115941, 0.150327, 0.193838, 0.275611, 0.428587, 0.700482, 1.15553", \
            "0.0984245, 0.119746, 0.136966, 0.16572, 0.211446, 0.262838, 0.334634, 0.463768, 0.708759, 1.15553", \
            "0.149854, 0.179861, 0.204046, 0.243659, 0.305999, 0.375353, 0.468559, 0.596037, 0.799469, 1.1895", \
            "0.194178, 0.231178, 0.260914, 0.30933, 0.38459, 0.467635, 0.578975, 0.729617, 0.934854, 1.28283", \
            "0.235096, 0.278108, 0.312626, 0.368488, 0.454926, 0.549583, 0.675997, 0.846797, 1.07638, 1.4073" \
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
            "0.0498831, 0.0603279, 0.07038, 0.090175, 0.129708, 0.185113, 0.277282, 0.432202, 0.690913, 1.12248", \
            "0.0629017, 0.0735335, 0.0838469, 0.104121, 0.144232, 0.199964, 0.292278, 0.447203, 0.705856, 1.13736", \
            "0.0735465, 0.0840564, 0.0944447, 0.114847, 0.155177, 0.2111, 0.303538, 0.458509, 0.717148, 1.14861", \
            "0.0897095, 0.100576, 0.111033, 0.13123, 0.171359, 0.227424, 0.320024, 0.475073, 0.733706, 1.16512", \
            "0.112559, 0.124186, 0.134875, 0.155161, 0.195486, 0.258248, 0.352506, 0.508667, 0.768306, 1.20053", \
            "0.14335, 0.156861, 0.168207, 0.188776, 0.245231, 0.32373, 0.433982, 0.595174, 0.854908, 1.28711", \
            "0.183716, 0.199901, 0.213234, 0.235702, 0.311605, 0.41361, 0.553106, 0.749029, 1.02911, 1.46161", \
            "0.212858, 0.230705, 0.245593, 0.270411, 0.35816, 0.478736, 0.641799, 0.867277, 1.18303, 1.6369", \
            "0.236451, 0.25558, 0.271577, 0.298549, 0.393969, 0.530398, 0.713856, 0.965075, 1.31263, 1.80393" \
          );
        }
        rise_transition (delay_template_3) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0258029, 0.0402855, 0.0546865, 0.0834123, 0.140717, 0.220423, 0.352156, 0.57265, 0.940061, 1.55234", \
            "0.026246, 0.0403954, 0.0547577, 0.0834248, 0.140726, 0.22043, 0.352162, 0.572653, 0.940062, 1.55234", \
            "0.0257734, 0.0399377, 0.0543363, 0.0833248, 0.140751, 0.22044, 0.352167, 0.572657, 0.940065, 1.55234", \
            "0.0259541, 0.0393529, 0.0533909, 0.0820026, 0.139618, 0.219973, 0.352209, 0.572679, 0.940076, 1.55234", \
            "0.0291315, 0.041449, 0.0548021, 0.0815403, 0.13802, 0.231161, 0.352296, 0.566396, 0.933303, 1.54544", \
            "0.0353645, 0.0475426, 0.0595957, 0.084457, 0.212288, 0.281489, 0.390787, 0.587237, 0.937213, 1.54548", \
            "0.0454922, 0.0594579, 0.0707641, 0.0929219, 0.294203, 0.373398, 0.492349, 0.676557, 0.993228, 1.56347", \
            "0.054897, 0.0683995, 0.0804698, 0.102828, 0.36437, 0.452933, 0.582606, 0.779207, 1.08421, 1.62114", \
            "0.0628543, 0.0771173, 0.089737, 0.112473, 0.427199, 0.524984, 0.66467, 0.873023, 1.18921, 1.70221" \
          );
        }
        cell_fall (delay_template_3) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0518194, 0.0587973, 0.0644513, 0.0742452, 0.0930262, 0.136829, 0.208914, 0.329328, 0.529804, 0.863773", \
            "0.0648235, 0.0716856, 0.0773617, 0.0872493, 0.107159, 0.151039, 0.223191, 0.343657, 0.544171, 0.878162", \
            "0.0759208, 0.0832147, 0.0891666, 0.0992893, 0.121631, 0.165491, 0.237644, 0.358119, 0.558641, 0.892644", \
            "0.0915702, 0.0992425, 0.10541, 0.116171, 0.150884, 0.194586, 0.266612, 0.38701, 0.587488, 0.921465", \
            "0.112751, 0.121361, 0.128071, 0.153759, 0.200832, 0.252909, 0.325576, 0.445596, 0.645809, 0.979612", \
            "0.1404, 0.150499, 0.166114, 0.205438, 0.269422, 0.341202, 0.436649, 0.564515, 0.763823, 1.09692", \
            "0.175, 0.193504, 0.2242, 0.276826, 0.362902, 0.460463, 0.592285, 0.768905, 1.00123, 1.33376", \
            "0.198237, 0.232221, 0.268601, 0.331097, 0.433365, 0.549502, 0.707181, 0.920677, 1.20294, 1.57275", \
            "0.217533, 0.265235, 0.306279, 0.376817, 0.49236, 0.623734, 0.802295, 1.04524, 1.36895, 1.79345" \
          );
        }
        fall_transition (delay_template_3) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0038, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0145275, 0.0202644, 0.0257657, 0.0365278, 0.106353, 0.165584, 0.263497, 0.427386, 0.700463, 1.15551", \
            "0.0149548, 0.0206178, 0.0260147, 0.036635, 0.10636, 0.165593, 0.2635, 0.427388, 0.700467, 1.15551", \
            "0.0166363, 0.0221177, 0.0274316, 0.0376333, 0.10709, 0.165614, 0.263509, 0.427398, 0.700467, 1.15551", \
            "0.0193335, 0.0244966, 0.029522, 0.0839068, 0.116906, 0.169147, 0.263531, 0.42742, 0.700489, 1.15552", \
            "0.0241171, 0.0290877, 0.0336876, 0.115941, 0.150327, 0.193838, 0.275611, 0.428587, 0.700482, 1.15553", \
            "0.0316964, 0.0369876, 0.136966, 0.16572, 0.211446, 0.262838, 0.334634, 0.463768, 0.708759, 1.15553", \
            "0.0435295, 0.179861, 0.204046, 0.243659, 0.305999, 0.375353, 0.468559, 0.596037, 0.799469, 1.1895", \
            "0.0537836, 0.231178, 0.260914, 0.30933, 0.38459, 0.467635, 0.578975, 0.729617, 0.934854, 1.28283", \
            "0.235096, 0.278108, 0.312626, 0.368488, 0.454926, 0.549583, 0.675997, 0.846797, 1.07638, 1.4073" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00623364;
      rise_capacitance : 0.00617992;
      fall_capacitance : 0.00628735;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00563149;
      rise_capacitance : 0.005656;
      fall_capacitance : 0.00560698;
      max_transition : 2.5074;
    }
  }
}
