/* written by asxcap nldm --corner ss from ngspice runs of the kit's cell layouts, extracted with C-only parasitics;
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
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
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
    index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
    index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
  }
  lu_table_template (delay_template_3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 1.263, 2.5074");
    index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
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
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0219471, 0.0352276, 0.0479676, 0.0729978, 0.122612, 0.190002, 0.301339, 0.487689, 0.798224, 1.31575", \
            "0.0369037, 0.0523899, 0.0651029, 0.0902458, 0.140057, 0.207579, 0.319016, 0.505436, 0.816017, 1.33358", \
            "0.0466121, 0.0682241, 0.0827362, 0.107812, 0.157649, 0.225232, 0.336733, 0.5232, 0.833818, 1.3514", \
            "0.0599366, 0.0911621, 0.112292, 0.142976, 0.192829, 0.260431, 0.37198, 0.558504, 0.869173, 1.38679", \
            "0.0768807, 0.122772, 0.154177, 0.199985, 0.263515, 0.331564, 0.44307, 0.6296, 0.940309, 1.45797", \
            "0.0971163, 0.163086, 0.209734, 0.278791, 0.375051, 0.468665, 0.586087, 0.77252, 1.08315, 1.60078", \
            "0.118904, 0.211318, 0.278589, 0.380891, 0.526783, 0.669717, 0.844009, 1.05866, 1.3692, 1.88655", \
            "0.13822, 0.264822, 0.359169, 0.505896, 0.721547, 0.938068, 1.20501, 1.53336, 1.93363, 2.45937" \
          );
        }
        rise_transition (delay_template_0) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0124987, 0.0301721, 0.0478517, 0.0832092, 0.153925, 0.250281, 0.409638, 0.676467, 1.12118, 1.86237", \
            "0.0209416, 0.0328872, 0.0484715, 0.0832286, 0.153938, 0.250289, 0.40963, 0.676461, 1.12118, 1.86237", \
            "0.0297642, 0.0417372, 0.0541773, 0.0845957, 0.153961, 0.250298, 0.409651, 0.676456, 1.12117, 1.86236", \
            "0.0443266, 0.0613527, 0.0732052, 0.096638, 0.156806, 0.250313, 0.409673, 0.676478, 1.12117, 1.86235", \
            "0.0667146, 0.0925656, 0.109819, 0.135428, 0.181635, 0.26057, 0.410098, 0.676496, 1.12119, 1.86235", \
            "0.101679, 0.14165, 0.168288, 0.206438, 0.259973, 0.320188, 0.441726, 0.681514, 1.12118, 1.86235", \
            "0.158315, 0.217369, 0.258556, 0.318238, 0.399369, 0.478178, 0.579002, 0.766632, 1.14625, 1.86235", \
            "0.253747, 0.33746, 0.398314, 0.489676, 0.617008, 0.738601, 0.88535, 1.06976, 1.35743, 1.95277" \
          );
        }
        cell_fall (delay_template_0) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.0206712, 0.0320055, 0.0428133, 0.0640505, 0.106179, 0.163425, 0.258016, 0.416349, 0.680204, 1.11994", \
            "0.0355607, 0.0496918, 0.0605107, 0.0818783, 0.124169, 0.181517, 0.276182, 0.434563, 0.69845, 1.13821", \
            "0.0455752, 0.065274, 0.0785362, 0.0999764, 0.142283, 0.199671, 0.294381, 0.452796, 0.716705, 1.15648", \
            "0.0600199, 0.0884667, 0.107678, 0.135653, 0.178514, 0.235857, 0.330584, 0.489026, 0.752965, 1.19275", \
            "0.0796121, 0.121764, 0.150534, 0.192258, 0.250154, 0.309076, 0.403641, 0.562017, 0.825941, 1.26572", \
            "0.105281, 0.166759, 0.209803, 0.273125, 0.361078, 0.446347, 0.550978, 0.708863, 0.972506, 1.41215", \
            "0.138069, 0.2255, 0.288451, 0.383225, 0.517217, 0.64791, 0.806885, 1.00227, 1.26661, 1.70547", \
            "0.179233, 0.300679, 0.390211, 0.528078, 0.728388, 0.927718, 1.17218, 1.47197, 1.83662, 2.29493" \
          );
        }
        fall_transition (delay_template_0) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.006725, 0.01245, 0.0239, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6");
          values ( \
            "0.00993171, 0.0240172, 0.0381055, 0.0662898, 0.122652, 0.199453, 0.326468, 0.539143, 0.893602, 1.48437", \
            "0.0180735, 0.0272265, 0.0390593, 0.066308, 0.122661, 0.199464, 0.326469, 0.539138, 0.893599, 1.48436", \
            "0.0262701, 0.0363143, 0.0452779, 0.0683241, 0.122674, 0.199478, 0.326484, 0.539143, 0.893594, 1.48436", \
            "0.0397467, 0.0544601, 0.0643744, 0.0815055, 0.126825, 0.199563, 0.326503, 0.539171, 0.893609, 1.48435", \
            "0.0623345, 0.0844349, 0.0988346, 0.119875, 0.153786, 0.212761, 0.328039, 0.539181, 0.893615, 1.48435", \
            "0.097293, 0.132329, 0.155074, 0.187042, 0.231081, 0.276289, 0.365102, 0.5483, 0.893618, 1.48435", \
            "0.154034, 0.207915, 0.244069, 0.295147, 0.363295, 0.428388, 0.509333, 0.642985, 0.929434, 1.48495", \
            "0.249578, 0.328763, 0.384223, 0.465074, 0.574485, 0.676926, 0.798832, 0.949406, 1.15788, 1.59959" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00573903;
      rise_capacitance : 0.00573851;
      fall_capacitance : 0.00573955;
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
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 2.5074");
          index_2 ("0.001, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0711685, 0.129048, 0.179969, 0.247569, 0.359032, 0.545456, 0.856034, 1.37359", \
            "0.106839, 0.164348, 0.215357, 0.283056, 0.394603, 0.581084, 0.891699, 1.40927", \
            "0.140597, 0.198374, 0.249307, 0.317017, 0.428604, 0.615136, 0.925785, 1.44338", \
            "0.191529, 0.253693, 0.304302, 0.371674, 0.483098, 0.669544, 0.980169, 1.49776", \
            "0.262438, 0.334208, 0.384757, 0.4518, 0.562839, 0.748696, 1.05897, 1.57637", \
            "0.31465, 0.395585, 0.446658, 0.513291, 0.623891, 0.809653, 1.11937, 1.63641", \
            "0.357323, 0.446419, 0.498656, 0.56502, 0.675178, 0.860571, 1.17018, 1.68678", \
            "0.482935, 0.596681, 0.657028, 0.724639, 0.833689, 1.01783, 1.32645, 1.84233" \
          );
        }
        rise_transition (delay_template_1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 2.5074");
          index_2 ("0.001, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0205297, 0.0880161, 0.159284, 0.255469, 0.414752, 0.681538, 1.12623, 1.8674", \
            "0.0206946, 0.0880664, 0.159293, 0.255485, 0.414758, 0.681539, 1.12623, 1.8674", \
            "0.024044, 0.088451, 0.159377, 0.255503, 0.414765, 0.68155, 1.12624, 1.86741", \
            "0.0335302, 0.0916835, 0.160485, 0.255846, 0.414792, 0.681567, 1.12624, 1.86741", \
            "0.049264, 0.100808, 0.165161, 0.258318, 0.416071, 0.682059, 1.12624, 1.86741", \
            "0.0624128, 0.110821, 0.170829, 0.26154, 0.417916, 0.683188, 1.12688, 1.86741", \
            "0.0737161, 0.121456, 0.177201, 0.265086, 0.419873, 0.68451, 1.12769, 1.86788", \
            "0.110514, 0.162235, 0.20766, 0.284077, 0.430225, 0.690494, 1.1319, 1.87042" \
          );
        }
        cell_fall (delay_template_1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 2.5074");
          index_2 ("0.001, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0794516, 0.135221, 0.17943, 0.237225, 0.332146, 0.490682, 0.75466, 1.19447", \
            "0.114032, 0.169566, 0.213867, 0.271732, 0.366707, 0.525279, 0.789279, 1.22911", \
            "0.147356, 0.203088, 0.247421, 0.305318, 0.400339, 0.558944, 0.822973, 1.26282", \
            "0.19771, 0.258121, 0.302672, 0.360322, 0.455174, 0.613686, 0.877664, 1.31748", \
            "0.265784, 0.335245, 0.380822, 0.438707, 0.533501, 0.691377, 0.954876, 1.39441", \
            "0.314287, 0.391775, 0.438668, 0.496612, 0.591046, 0.7491, 1.01214, 1.45118", \
            "0.352772, 0.437238, 0.485803, 0.544031, 0.638205, 0.795862, 1.05913, 1.49761", \
            "0.459824, 0.565737, 0.622165, 0.683446, 0.777753, 0.934426, 1.19657, 1.63474" \
          );
        }
        fall_transition (delay_template_1) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 2.5074");
          index_2 ("0.001, 0.0941, 0.1872, 0.312, 0.5184, 0.864, 1.44, 2.4");
          values ( \
            "0.0230887, 0.0776149, 0.133322, 0.209351, 0.336023, 0.548578, 0.902978, 1.49371", \
            "0.0231862, 0.0777429, 0.133351, 0.209373, 0.336035, 0.548581, 0.902982, 1.49371", \
            "0.0256132, 0.078166, 0.13355, 0.209408, 0.336061, 0.548597, 0.902992, 1.49371", \
            "0.0350817, 0.0827489, 0.135641, 0.210233, 0.33617, 0.548599, 0.902993, 1.49371", \
            "0.0513853, 0.0939099, 0.143029, 0.215056, 0.338704, 0.549668, 0.903097, 1.49372", \
            "0.0645938, 0.105098, 0.150655, 0.219846, 0.341998, 0.55165, 0.904395, 1.49394", \
            "0.0759661, 0.116009, 0.158566, 0.225096, 0.345047, 0.55391, 0.905778, 1.49488", \
            "0.113331, 0.155668, 0.191474, 0.248775, 0.359744, 0.562462, 0.911795, 1.49909" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00883085;
      rise_capacitance : 0.00883007;
      fall_capacitance : 0.00883163;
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
            "0.105319, 0.15933, 0.211177, 0.313312, 0.454651, 0.687851, 1.07796, 1.72788, 2.81093", \
            "0.140789, 0.194246, 0.246071, 0.348406, 0.48997, 0.723359, 1.11359, 1.7636, 2.8467", \
            "0.174593, 0.227612, 0.279365, 0.381763, 0.523452, 0.757005, 1.14738, 1.79749, 2.88065", \
            "0.229635, 0.282154, 0.333609, 0.435816, 0.577515, 0.811168, 1.20169, 1.85192, 2.93518", \
            "0.309454, 0.363311, 0.414203, 0.515719, 0.657073, 0.890587, 1.28111, 1.93142, 3.01476", \
            "0.369539, 0.426051, 0.476724, 0.577863, 0.718801, 0.951965, 1.34233, 1.99258, 3.07593", \
            "0.418994, 0.478753, 0.529491, 0.63023, 0.770947, 1.00378, 1.3939, 2.04404, 3.12733", \
            "0.499733, 0.566161, 0.617946, 0.718062, 0.858263, 1.09078, 1.48038, 2.13016, 3.21328", \
            "0.566134, 0.638633, 0.6924, 0.792363, 0.932035, 1.16418, 1.55357, 2.20292, 3.28581" \
          );
        }
        rise_transition (delay_template_2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0486993, 0.117874, 0.187442, 0.326577, 0.52034, 0.840775, 1.37731, 2.27152, 3.76187", \
            "0.0488929, 0.117925, 0.187475, 0.326598, 0.52035, 0.840783, 1.37731, 2.27152, 3.76187", \
            "0.0494569, 0.118086, 0.187491, 0.326643, 0.520376, 0.840801, 1.37732, 2.27153, 3.76187", \
            "0.0535626, 0.11869, 0.187705, 0.326715, 0.52042, 0.840814, 1.37733, 2.27153, 3.76188", \
            "0.0632434, 0.122428, 0.189064, 0.327058, 0.520538, 0.840912, 1.37738, 2.27156, 3.76189", \
            "0.0729567, 0.127736, 0.191762, 0.327928, 0.520928, 0.841003, 1.37743, 2.2716, 3.76191", \
            "0.0818937, 0.133718, 0.195172, 0.329317, 0.521482, 0.841343, 1.3775, 2.27166, 3.76193", \
            "0.0967368, 0.146576, 0.203194, 0.332735, 0.523363, 0.842218, 1.37799, 2.27174, 3.76202", \
            "0.109459, 0.159342, 0.21253, 0.336994, 0.525343, 0.843627, 1.3787, 2.27208, 3.76203" \
          );
        }
        cell_fall (delay_template_2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.129639, 0.159793, 0.183795, 0.227357, 0.285502, 0.380481, 0.538991, 0.80292, 1.24267", \
            "0.158514, 0.188688, 0.212792, 0.256453, 0.314648, 0.409657, 0.568192, 0.832143, 1.27192", \
            "0.184799, 0.215046, 0.239249, 0.28302, 0.341269, 0.436317, 0.594875, 0.858839, 1.29862", \
            "0.228917, 0.260931, 0.285925, 0.330203, 0.388603, 0.483699, 0.642264, 0.906226, 1.34601", \
            "0.290233, 0.325722, 0.352369, 0.398368, 0.457797, 0.553642, 0.712116, 0.975916, 1.4156", \
            "0.333488, 0.372507, 0.400716, 0.448122, 0.508132, 0.604062, 0.763274, 1.02714, 1.46661", \
            "0.36717, 0.40955, 0.439396, 0.488291, 0.548984, 0.645081, 0.804153, 1.0687, 1.50798", \
            "0.419034, 0.467471, 0.500545, 0.552612, 0.614944, 0.711688, 0.870729, 1.13495, 1.57517", \
            "0.458804, 0.512432, 0.54859, 0.603983, 0.668264, 0.766033, 0.925377, 1.18953, 1.62945" \
          );
        }
        fall_transition (delay_template_2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0360379, 0.0623692, 0.0881208, 0.140464, 0.215187, 0.340879, 0.553014, 0.907312, 1.498", \
            "0.0362758, 0.0625186, 0.0881802, 0.140511, 0.215231, 0.340938, 0.553086, 0.907381, 1.49808", \
            "0.0365159, 0.0628169, 0.088465, 0.140573, 0.215297, 0.340968, 0.553121, 0.907409, 1.4981", \
            "0.0411069, 0.0667155, 0.0911297, 0.142133, 0.215922, 0.341135, 0.553153, 0.907431, 1.49812", \
            "0.0508277, 0.0747774, 0.0983222, 0.147901, 0.220329, 0.34368, 0.554311, 0.907559, 1.49814", \
            "0.0594632, 0.083057, 0.105588, 0.153107, 0.223784, 0.346428, 0.556111, 0.90892, 1.4984", \
            "0.0679276, 0.0912049, 0.112873, 0.158712, 0.227568, 0.348474, 0.557873, 0.910124, 1.49945", \
            "0.0823457, 0.106594, 0.127362, 0.170203, 0.235871, 0.35351, 0.560416, 0.912422, 1.50114", \
            "0.0949237, 0.120404, 0.141088, 0.182146, 0.244983, 0.359495, 0.563813, 0.914131, 1.50283" \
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
            "0.0766801, 0.12876, 0.179824, 0.281356, 0.422412, 0.655447, 1.04545, 1.6953, 2.77829", \
            "0.107729, 0.160207, 0.211532, 0.313333, 0.454563, 0.687729, 1.07781, 1.72773, 2.81075", \
            "0.133921, 0.187716, 0.239161, 0.341118, 0.482476, 0.715742, 1.10592, 1.75589, 2.83894", \
            "0.172365, 0.238153, 0.292546, 0.394913, 0.536517, 0.769994, 1.16034, 1.81043, 2.89357", \
            "0.22192, 0.312587, 0.382781, 0.49982, 0.64343, 0.877433, 1.26815, 1.9185, 3.00183", \
            "0.253467, 0.366837, 0.451982, 0.589145, 0.748265, 0.984323, 1.37552, 2.02618, 3.1097", \
            "0.27614, 0.409585, 0.508538, 0.664894, 0.841899, 1.09084, 1.48273, 2.13376, 3.2175", \
            "0.309192, 0.475546, 0.598546, 0.789997, 1.00078, 1.28775, 1.69663, 2.34872, 3.43299", \
            "0.335112, 0.527098, 0.669962, 0.892108, 1.134, 1.45697, 1.90474, 2.56335, 3.64837" \
          );
        }
        rise_transition (delay_template_2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0557031, 0.125882, 0.195724, 0.335154, 0.529164, 0.849854, 1.38665, 2.28113, 3.77175", \
            "0.0560356, 0.125921, 0.195744, 0.335161, 0.529175, 0.849862, 1.38665, 2.28113, 3.77175", \
            "0.0626148, 0.12776, 0.195911, 0.335199, 0.529185, 0.849865, 1.38666, 2.28113, 3.77176", \
            "0.0820881, 0.144016, 0.205912, 0.337421, 0.529189, 0.849864, 1.38666, 2.28114, 3.77176", \
            "0.121447, 0.191502, 0.25145, 0.367445, 0.542863, 0.851269, 1.38667, 2.28114, 3.77176", \
            "0.15912, 0.237554, 0.30166, 0.416866, 0.577623, 0.868392, 1.38758, 2.28114, 3.77176", \
            "0.19475, 0.281154, 0.349947, 0.470215, 0.625004, 0.899331, 1.39933, 2.28114, 3.77176", \
            "0.259924, 0.361373, 0.439795, 0.571593, 0.733992, 0.98796, 1.4521, 2.29382, 3.77176", \
            "0.31729, 0.432998, 0.521334, 0.665921, 0.838382, 1.0974, 1.53145, 2.33484, 3.77422" \
          );
        }
        cell_fall (delay_template_2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0579218, 0.0983424, 0.137232, 0.213881, 0.319849, 0.494499, 0.786409, 1.27249, 2.08228", \
            "0.0891286, 0.129855, 0.168922, 0.245734, 0.351803, 0.526524, 0.818492, 1.30461, 2.11442", \
            "0.116552, 0.159929, 0.199128, 0.27608, 0.382242, 0.557034, 0.849044, 1.33519, 2.14504", \
            "0.158879, 0.214781, 0.258964, 0.336825, 0.443195, 0.61814, 0.910262, 1.39649, 2.20638", \
            "0.21862, 0.29803, 0.357498, 0.453335, 0.565, 0.74041, 1.03281, 1.51921, 2.32921", \
            "0.26255, 0.362117, 0.43562, 0.550956, 0.680353, 0.862301, 1.15512, 1.64175, 2.45188", \
            "0.298453, 0.41526, 0.501524, 0.635175, 0.781986, 0.982001, 1.27728, 1.76423, 2.57452", \
            "0.3578, 0.5027, 0.610705, 0.777451, 0.957062, 1.19431, 1.52024, 2.00894, 2.8197", \
            "0.407365, 0.575071, 0.701235, 0.896773, 1.10641, 1.37901, 1.74453, 2.25318, 3.06472" \
          );
        }
        fall_transition (delay_template_2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0449457, 0.0953297, 0.145536, 0.24581, 0.385335, 0.615912, 1.00175, 1.64453, 2.71551", \
            "0.0465958, 0.0953225, 0.145575, 0.24583, 0.385338, 0.615917, 1.00177, 1.64454, 2.71552", \
            "0.0564973, 0.0998581, 0.146964, 0.245897, 0.385378, 0.615941, 1.00176, 1.64455, 2.71552", \
            "0.078799, 0.121613, 0.162161, 0.251808, 0.385894, 0.615947, 1.00178, 1.64454, 2.71553", \
            "0.120827, 0.171739, 0.213674, 0.290915, 0.408365, 0.621728, 1.00176, 1.64455, 2.71552", \
            "0.158233, 0.218291, 0.264882, 0.345731, 0.451722, 0.647269, 1.0077, 1.64455, 2.71552", \
            "0.191911, 0.261408, 0.313135, 0.399467, 0.506633, 0.686504, 1.02766, 1.64566, 2.71553", \
            "0.250571, 0.338407, 0.401281, 0.500463, 0.616711, 0.790917, 1.09658, 1.67411, 2.71558", \
            "0.301198, 0.406249, 0.480305, 0.593587, 0.720723, 0.903876, 1.19173, 1.73105, 2.73048" \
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
            "0.105319, 0.15933, 0.211177, 0.313312, 0.454651, 0.687851, 1.07796, 1.72788, 2.81093", \
            "0.140789, 0.194246, 0.246071, 0.348406, 0.48997, 0.723359, 1.11359, 1.7636, 2.8467", \
            "0.174593, 0.227612, 0.279365, 0.381763, 0.523452, 0.757005, 1.14738, 1.79749, 2.88065", \
            "0.229635, 0.282154, 0.333609, 0.435816, 0.577515, 0.811168, 1.20169, 1.85192, 2.93518", \
            "0.309454, 0.363311, 0.414203, 0.515719, 0.657073, 0.890587, 1.28111, 1.93142, 3.01476", \
            "0.369539, 0.426051, 0.476724, 0.589145, 0.748265, 0.984323, 1.37552, 2.02618, 3.1097", \
            "0.418994, 0.478753, 0.529491, 0.664894, 0.841899, 1.09084, 1.48273, 2.13376, 3.2175", \
            "0.499733, 0.566161, 0.617946, 0.789997, 1.00078, 1.28775, 1.69663, 2.34872, 3.43299", \
            "0.566134, 0.638633, 0.6924, 0.892108, 1.134, 1.45697, 1.90474, 2.56335, 3.64837" \
          );
        }
        rise_transition (delay_template_2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0486993, 0.117874, 0.187442, 0.326577, 0.52034, 0.840775, 1.37731, 2.27152, 3.76187", \
            "0.0488929, 0.117925, 0.187475, 0.326598, 0.52035, 0.840783, 1.37731, 2.27152, 3.76187", \
            "0.0494569, 0.118086, 0.187491, 0.326643, 0.520376, 0.840801, 1.37732, 2.27153, 3.76187", \
            "0.0535626, 0.11869, 0.187705, 0.326715, 0.52042, 0.840814, 1.37733, 2.27153, 3.76188", \
            "0.0632434, 0.122428, 0.189064, 0.327058, 0.520538, 0.840912, 1.37738, 2.27156, 3.76189", \
            "0.0729567, 0.127736, 0.191762, 0.416866, 0.577623, 0.868392, 1.38758, 2.28114, 3.77176", \
            "0.0818937, 0.133718, 0.195172, 0.470215, 0.625004, 0.899331, 1.39933, 2.28114, 3.77176", \
            "0.0967368, 0.146576, 0.203194, 0.571593, 0.733992, 0.98796, 1.4521, 2.29382, 3.77176", \
            "0.109459, 0.159342, 0.21253, 0.665921, 0.838382, 1.0974, 1.53145, 2.33484, 3.77422" \
          );
        }
        cell_fall (delay_template_2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.129639, 0.159793, 0.183795, 0.227357, 0.319849, 0.494499, 0.786409, 1.27249, 2.08228", \
            "0.158514, 0.188688, 0.212792, 0.256453, 0.351803, 0.526524, 0.818492, 1.30461, 2.11442", \
            "0.184799, 0.215046, 0.239249, 0.28302, 0.382242, 0.557034, 0.849044, 1.33519, 2.14504", \
            "0.228917, 0.260931, 0.285925, 0.336825, 0.443195, 0.61814, 0.910262, 1.39649, 2.20638", \
            "0.290233, 0.325722, 0.357498, 0.453335, 0.565, 0.74041, 1.03281, 1.51921, 2.32921", \
            "0.333488, 0.372507, 0.43562, 0.550956, 0.680353, 0.862301, 1.15512, 1.64175, 2.45188", \
            "0.36717, 0.41526, 0.501524, 0.635175, 0.781986, 0.982001, 1.27728, 1.76423, 2.57452", \
            "0.419034, 0.5027, 0.610705, 0.777451, 0.957062, 1.19431, 1.52024, 2.00894, 2.8197", \
            "0.458804, 0.575071, 0.701235, 0.896773, 1.10641, 1.37901, 1.74453, 2.25318, 3.06472" \
          );
        }
        fall_transition (delay_template_2) {
          index_1 ("0.0186, 0.0966, 0.174, 0.3294, 0.6408, 0.9519, 1.263, 1.8852, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0360379, 0.0623692, 0.0881208, 0.140464, 0.385335, 0.615912, 1.00175, 1.64453, 2.71551", \
            "0.0362758, 0.0625186, 0.0881802, 0.140511, 0.385338, 0.615917, 1.00177, 1.64454, 2.71552", \
            "0.0365159, 0.0628169, 0.088465, 0.140573, 0.385378, 0.615941, 1.00176, 1.64455, 2.71552", \
            "0.0411069, 0.0667155, 0.0911297, 0.251808, 0.385894, 0.615947, 1.00178, 1.64454, 2.71553", \
            "0.0508277, 0.0747774, 0.213674, 0.290915, 0.408365, 0.621728, 1.00176, 1.64455, 2.71552", \
            "0.0594632, 0.083057, 0.264882, 0.345731, 0.451722, 0.647269, 1.0077, 1.64455, 2.71552", \
            "0.0679276, 0.261408, 0.313135, 0.399467, 0.506633, 0.686504, 1.02766, 1.64566, 2.71553", \
            "0.0823457, 0.338407, 0.401281, 0.500463, 0.616711, 0.790917, 1.09658, 1.67411, 2.71558", \
            "0.0949237, 0.406249, 0.480305, 0.593587, 0.720723, 0.903876, 1.19173, 1.73105, 2.73048" \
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
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.111792, 0.163419, 0.213144, 0.312506, 0.451761, 0.683253, 1.07208, 1.72112, 2.80357", \
            "0.128192, 0.179951, 0.230212, 0.330197, 0.4697, 0.701205, 1.08991, 1.7388, 2.82113", \
            "0.144461, 0.196477, 0.247138, 0.347667, 0.487525, 0.719215, 1.10795, 1.75679, 2.83905", \
            "0.175316, 0.227511, 0.278546, 0.379667, 0.519993, 0.752008, 1.14089, 1.78972, 2.87191", \
            "0.225487, 0.277285, 0.328401, 0.429858, 0.570605, 0.803021, 1.19215, 1.84105, 2.92318", \
            "0.265131, 0.317686, 0.368421, 0.469519, 0.610378, 0.842978, 1.23227, 1.88125, 2.96336", \
            "0.298333, 0.351809, 0.402592, 0.503515, 0.644078, 0.876741, 1.26613, 1.91517, 2.99728", \
            "0.397635, 0.457227, 0.508011, 0.60866, 0.749145, 0.98114, 1.37011, 2.01923, 3.10134", \
            "0.529266, 0.60279, 0.657282, 0.757491, 0.897089, 1.12903, 1.51797, 2.16563, 3.2476" \
          );
        }
        rise_transition (delay_template_3) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0558453, 0.125897, 0.195726, 0.335154, 0.529165, 0.849854, 1.38665, 2.28113, 3.77175", \
            "0.0559233, 0.125904, 0.195728, 0.335162, 0.529169, 0.849856, 1.38665, 2.28113, 3.77175", \
            "0.0560537, 0.125944, 0.195746, 0.335157, 0.529172, 0.849858, 1.38665, 2.28113, 3.77175", \
            "0.0571148, 0.126045, 0.195795, 0.335205, 0.529186, 0.849871, 1.38666, 2.28114, 3.77176", \
            "0.0582201, 0.125269, 0.195009, 0.335278, 0.529204, 0.849879, 1.38666, 2.28114, 3.77176", \
            "0.0617637, 0.125155, 0.194098, 0.333636, 0.528587, 0.849879, 1.38666, 2.28114, 3.77176", \
            "0.0657892, 0.126651, 0.193804, 0.332855, 0.52734, 0.849295, 1.38667, 2.28114, 3.77176", \
            "0.0835395, 0.1373, 0.19896, 0.333189, 0.525732, 0.846811, 1.38434, 2.28073, 3.77176", \
            "0.112607, 0.164761, 0.217827, 0.341394, 0.529018, 0.847246, 1.3831, 2.2778, 3.76966" \
          );
        }
        cell_fall (delay_template_3) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.126379, 0.156357, 0.18006, 0.223238, 0.281104, 0.375867, 0.534238, 0.798098, 1.23783", \
            "0.139207, 0.169151, 0.192957, 0.236229, 0.294129, 0.388901, 0.547271, 0.811126, 1.25086", \
            "0.153696, 0.183549, 0.207435, 0.250796, 0.30874, 0.403531, 0.5619, 0.825751, 1.26547", \
            "0.183176, 0.21315, 0.237196, 0.28074, 0.338783, 0.43362, 0.592, 0.855846, 1.29556", \
            "0.231821, 0.263932, 0.289094, 0.33335, 0.391567, 0.486433, 0.644797, 0.908605, 1.34829", \
            "0.26792, 0.301977, 0.327732, 0.373068, 0.432425, 0.527423, 0.68567, 0.94938, 1.389", \
            "0.296914, 0.333008, 0.359493, 0.405245, 0.464673, 0.560864, 0.71914, 0.98271, 1.42222", \
            "0.37734, 0.4212, 0.45103, 0.499189, 0.559158, 0.654878, 0.814085, 1.07932, 1.51837", \
            "0.471403, 0.527022, 0.563676, 0.618526, 0.681467, 0.77787, 0.936488, 1.20056, 1.64095" \
          );
        }
        fall_transition (delay_template_3) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0360556, 0.0625756, 0.0883932, 0.140701, 0.215352, 0.340998, 0.553134, 0.90746, 1.49818", \
            "0.0361643, 0.0626279, 0.0883981, 0.140694, 0.215344, 0.340997, 0.553135, 0.907461, 1.49818", \
            "0.0364138, 0.0627762, 0.0884432, 0.14069, 0.215351, 0.341005, 0.553137, 0.907462, 1.49818", \
            "0.0371424, 0.0632673, 0.0887734, 0.140846, 0.215375, 0.341018, 0.553157, 0.907471, 1.49818", \
            "0.0436275, 0.0684103, 0.0926557, 0.143007, 0.216304, 0.341248, 0.553196, 0.907469, 1.49818", \
            "0.0501384, 0.0733032, 0.0968497, 0.146801, 0.219275, 0.343034, 0.553527, 0.907484, 1.49818", \
            "0.0565659, 0.0780919, 0.100712, 0.149367, 0.221943, 0.345042, 0.555157, 0.907687, 1.49819", \
            "0.076675, 0.0977514, 0.117249, 0.160618, 0.228581, 0.349639, 0.559848, 0.911918, 1.50055", \
            "0.106842, 0.13063, 0.148962, 0.186119, 0.246344, 0.359791, 0.5645, 0.91589, 1.50529" \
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
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0683718, 0.12102, 0.172148, 0.273682, 0.414722, 0.647738, 1.03773, 1.6876, 2.77061", \
            "0.0837894, 0.136882, 0.188385, 0.290292, 0.431552, 0.664726, 1.05483, 1.70476, 2.78781", \
            "0.0982613, 0.151317, 0.202958, 0.305079, 0.446506, 0.67981, 1.07, 1.72, 2.80309", \
            "0.123046, 0.178223, 0.229989, 0.332348, 0.474011, 0.707526, 1.09789, 1.748, 2.83117", \
            "0.15743, 0.226924, 0.282652, 0.38546, 0.527444, 0.76129, 1.15194, 1.80227, 2.8856", \
            "0.181478, 0.2653, 0.329734, 0.438231, 0.580583, 0.814718, 1.20562, 1.85616, 2.93963", \
            "0.199326, 0.296983, 0.369805, 0.48917, 0.633609, 0.868052, 1.25919, 1.90992, 2.99354", \
            "0.241339, 0.386365, 0.48994, 0.650465, 0.829962, 1.08066, 1.47306, 2.12457, 3.20873", \
            "0.283325, 0.492148, 0.64207, 0.871076, 1.11735, 1.4436, 1.89374, 2.55339, 3.63894" \
          );
        }
        rise_transition (delay_template_3) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0482118, 0.11783, 0.187431, 0.326574, 0.520338, 0.840774, 1.37731, 2.27152, 3.76187", \
            "0.0483068, 0.11788, 0.187464, 0.326591, 0.520349, 0.84078, 1.37731, 2.27152, 3.76187", \
            "0.0487878, 0.117954, 0.187519, 0.32662, 0.520363, 0.84079, 1.37731, 2.27152, 3.76187", \
            "0.0567959, 0.120185, 0.187742, 0.32668, 0.520417, 0.840811, 1.37732, 2.27153, 3.76187", \
            "0.0766663, 0.138093, 0.198785, 0.329304, 0.520516, 0.840852, 1.37735, 2.27154, 3.76188", \
            "0.0962477, 0.162619, 0.220011, 0.341553, 0.524121, 0.840926, 1.37737, 2.27155, 3.76189", \
            "0.115741, 0.186424, 0.246182, 0.360597, 0.534892, 0.84247, 1.37741, 2.27157, 3.7619", \
            "0.190111, 0.276399, 0.345084, 0.465052, 0.618937, 0.8916, 1.39051, 2.27166, 3.76193", \
            "0.319114, 0.429975, 0.517322, 0.661245, 0.833341, 1.09188, 1.52405, 2.32607, 3.76456" \
          );
        }
        cell_fall (delay_template_3) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0527094, 0.0934122, 0.132382, 0.209093, 0.315092, 0.489761, 0.781684, 1.26777, 2.07757", \
            "0.0674869, 0.108522, 0.147671, 0.224544, 0.330643, 0.505392, 0.797361, 1.28348, 2.09329", \
            "0.0834496, 0.124143, 0.163339, 0.240292, 0.346452, 0.521239, 0.813252, 1.2994, 2.10922", \
            "0.111277, 0.155891, 0.19492, 0.271833, 0.378017, 0.552841, 0.844878, 1.33105, 2.14091", \
            "0.151536, 0.213289, 0.25901, 0.336033, 0.441971, 0.616671, 0.908655, 1.3948, 2.20466", \
            "0.181961, 0.257855, 0.313919, 0.401133, 0.506636, 0.681004, 0.972792, 1.45883, 2.26862", \
            "0.206926, 0.294962, 0.360169, 0.461088, 0.571779, 0.745677, 1.03714, 1.52298, 2.33266", \
            "0.28065, 0.405536, 0.499491, 0.645437, 0.80229, 1.00554, 1.29624, 1.78062, 2.58935", \
            "0.377317, 0.551828, 0.685453, 0.89599, 1.12417, 1.41867, 1.79942, 2.30115, 3.10622" \
          );
        }
        fall_transition (delay_template_3) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0449651, 0.0953319, 0.145539, 0.245814, 0.385338, 0.615914, 1.00175, 1.64454, 2.71551", \
            "0.0445834, 0.0953283, 0.145545, 0.245813, 0.385339, 0.615925, 1.00176, 1.64454, 2.71551", \
            "0.0489261, 0.0953614, 0.145558, 0.24583, 0.385343, 0.615919, 1.00177, 1.64454, 2.71552", \
            "0.0650194, 0.103289, 0.147936, 0.245839, 0.385373, 0.61593, 1.00177, 1.64455, 2.71552", \
            "0.0947228, 0.135599, 0.170996, 0.254726, 0.386012, 0.615953, 1.00178, 1.64455, 2.71553", \
            "0.120138, 0.169597, 0.206045, 0.27818, 0.397132, 0.616252, 1.00176, 1.64454, 2.71552", \
            "0.142684, 0.200372, 0.241583, 0.310088, 0.417936, 0.62356, 1.00178, 1.64455, 2.71552", \
            "0.217444, 0.303476, 0.362903, 0.452668, 0.551311, 0.712668, 1.03613, 1.64534, 2.71552", \
            "0.33346, 0.462764, 0.552124, 0.684384, 0.82242, 1.00136, 1.25782, 1.75975, 2.73265" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (delay_template_3) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.111792, 0.163419, 0.213144, 0.312506, 0.451761, 0.683253, 1.07208, 1.72112, 2.80357", \
            "0.128192, 0.179951, 0.230212, 0.330197, 0.4697, 0.701205, 1.08991, 1.7388, 2.82113", \
            "0.144461, 0.196477, 0.247138, 0.347667, 0.487525, 0.719215, 1.10795, 1.75679, 2.83905", \
            "0.175316, 0.227511, 0.278546, 0.379667, 0.519993, 0.752008, 1.14089, 1.78972, 2.87191", \
            "0.225487, 0.277285, 0.328401, 0.429858, 0.570605, 0.803021, 1.19215, 1.84105, 2.92318", \
            "0.265131, 0.317686, 0.368421, 0.469519, 0.610378, 0.842978, 1.23227, 1.88125, 2.96336", \
            "0.298333, 0.351809, 0.402592, 0.503515, 0.644078, 0.876741, 1.26613, 1.91517, 2.99728", \
            "0.397635, 0.457227, 0.508011, 0.650465, 0.829962, 1.08066, 1.47306, 2.12457, 3.20873", \
            "0.529266, 0.60279, 0.657282, 0.871076, 1.11735, 1.4436, 1.89374, 2.55339, 3.63894" \
          );
        }
        rise_transition (delay_template_3) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0558453, 0.125897, 0.195726, 0.335154, 0.529165, 0.849854, 1.38665, 2.28113, 3.77175", \
            "0.0559233, 0.125904, 0.195728, 0.335162, 0.529169, 0.849856, 1.38665, 2.28113, 3.77175", \
            "0.0560537, 0.125944, 0.195746, 0.335157, 0.529172, 0.849858, 1.38665, 2.28113, 3.77175", \
            "0.0571148, 0.126045, 0.195795, 0.335205, 0.529186, 0.849871, 1.38666, 2.28114, 3.77176", \
            "0.0582201, 0.125269, 0.195009, 0.335278, 0.529204, 0.849879, 1.38666, 2.28114, 3.77176", \
            "0.0617637, 0.125155, 0.194098, 0.333636, 0.528587, 0.849879, 1.38666, 2.28114, 3.77176", \
            "0.0657892, 0.126651, 0.193804, 0.332855, 0.52734, 0.849295, 1.38667, 2.28114, 3.77176", \
            "0.0835395, 0.1373, 0.19896, 0.465052, 0.618937, 0.8916, 1.39051, 2.27166, 3.76193", \
            "0.112607, 0.164761, 0.217827, 0.661245, 0.833341, 1.09188, 1.52405, 2.32607, 3.76456" \
          );
        }
        cell_fall (delay_template_3) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.126379, 0.156357, 0.18006, 0.223238, 0.315092, 0.489761, 0.781684, 1.26777, 2.07757", \
            "0.139207, 0.169151, 0.192957, 0.236229, 0.330643, 0.505392, 0.797361, 1.28348, 2.09329", \
            "0.153696, 0.183549, 0.207435, 0.250796, 0.346452, 0.521239, 0.813252, 1.2994, 2.10922", \
            "0.183176, 0.21315, 0.237196, 0.28074, 0.378017, 0.552841, 0.844878, 1.33105, 2.14091", \
            "0.231821, 0.263932, 0.289094, 0.336033, 0.441971, 0.616671, 0.908655, 1.3948, 2.20466", \
            "0.26792, 0.301977, 0.327732, 0.401133, 0.506636, 0.681004, 0.972792, 1.45883, 2.26862", \
            "0.296914, 0.333008, 0.360169, 0.461088, 0.571779, 0.745677, 1.03714, 1.52298, 2.33266", \
            "0.37734, 0.4212, 0.499491, 0.645437, 0.80229, 1.00554, 1.29624, 1.78062, 2.58935", \
            "0.471403, 0.551828, 0.685453, 0.89599, 1.12417, 1.41867, 1.79942, 2.30115, 3.10622" \
          );
        }
        fall_transition (delay_template_3) {
          index_1 ("0.0186, 0.0576, 0.0966, 0.174, 0.3294, 0.4851, 0.6408, 1.263, 2.5074");
          index_2 ("0.001, 0.0066, 0.0122, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3");
          values ( \
            "0.0360556, 0.0625756, 0.0883932, 0.140701, 0.385338, 0.615914, 1.00175, 1.64454, 2.71551", \
            "0.0361643, 0.0626279, 0.0883981, 0.140694, 0.385339, 0.615925, 1.00176, 1.64454, 2.71551", \
            "0.0364138, 0.0627762, 0.0884432, 0.14069, 0.385343, 0.615919, 1.00177, 1.64454, 2.71552", \
            "0.0371424, 0.0632673, 0.0887734, 0.140846, 0.385373, 0.61593, 1.00177, 1.64455, 2.71552", \
            "0.0436275, 0.0684103, 0.0926557, 0.254726, 0.386012, 0.615953, 1.00178, 1.64455, 2.71553", \
            "0.0501384, 0.0733032, 0.0968497, 0.27818, 0.397132, 0.616252, 1.00176, 1.64454, 2.71552", \
            "0.0565659, 0.0780919, 0.241583, 0.310088, 0.417936, 0.62356, 1.00178, 1.64455, 2.71552", \
            "0.076675, 0.0977514, 0.362903, 0.452668, 0.551311, 0.712668, 1.03613, 1.64534, 2.71552", \
            "0.106842, 0.462764, 0.552124, 0.684384, 0.82242, 1.00136, 1.25782, 1.75975, 2.73265" \
          );
        }
      }
    }
    pin (A) {
      direction : input;
      capacitance : 0.00471699;
      rise_capacitance : 0.00471854;
      fall_capacitance : 0.00471544;
      max_transition : 2.5074;
    }
    pin (B) {
      direction : input;
      capacitance : 0.00446814;
      rise_capacitance : 0.00446905;
      fall_capacitance : 0.00446724;
      max_transition : 2.5074;
    }
  }
}
