/* Two-cell test library for the views readers in the kit's form; every value is made up. */

library (ifx_slow_1p08V_125C) {
  comment : "ifmux-forge test library";
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_cell_leakage_power : 0;
  default_fanout_load : 1;
  default_input_pin_cap : 0.003;
  default_max_transition : 0.9;
  default_output_pin_cap : 0;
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
  operating_conditions (ifx_slow_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : ifx_slow_1p08V_125C;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
    index_2 ("0.001, 0.005, 0.012, 0.025, 0.06");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
    index_2 ("0.001, 0.005, 0.012, 0.025, 0.06");
  }
  power_lut_template (passive_energy_5) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
  }
  cell (ifx_einvn_1) {
    area : 10.8864;
    cell_footprint : "einvn";
    cell_leakage_power : 837.187;
    leakage_power () {
      value : 835.594;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 1090.5;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 686.354;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 736.302;
      when : "A&TE_B";
    }
    pin (Z) {
      direction : "output";
      function : "!A";
      three_state : "TE_B";
      capacitance : 0.0024084;
      max_capacitance : 0.06;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.06");
          values ( \
            "0.0523841, 0.0911764, 0.158472, 0.28298, 0.617316", \
            "0.0756075, 0.115181, 0.183252, 0.30873, 0.6448", \
            "0.121525, 0.162006, 0.230979, 0.357584, 0.69567", \
            "0.197659, 0.239162, 0.309151, 0.437027, 0.777385", \
            "0.387336, 0.430585, 0.502308, 0.632354, 0.97659" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.06");
          values ( \
            "0.047151, 0.145016, 0.31628, 0.634342, 1.49066", \
            "0.0570239, 0.154889, 0.326153, 0.644215, 1.50054", \
            "0.0763641, 0.174229, 0.345493, 0.663555, 1.51988", \
            "0.108294, 0.206159, 0.377423, 0.695485, 1.55181", \
            "0.187617, 0.285482, 0.456746, 0.774808, 1.63113" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.06");
          values ( \
            "0.0417891, 0.068063, 0.113452, 0.197275, 0.422075", \
            "0.0616873, 0.088742, 0.134906, 0.219699, 0.446234", \
            "0.100955, 0.128917, 0.175983, 0.261903, 0.490453", \
            "0.166004, 0.194989, 0.243071, 0.330262, 0.561084", \
            "0.327971, 0.358702, 0.408518, 0.497879, 0.732579" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.06");
          values ( \
            "0.0337524, 0.0994088, 0.214307, 0.427691, 1.00218", \
            "0.0412781, 0.106934, 0.221833, 0.435216, 1.00971", \
            "0.0559239, 0.12158, 0.236479, 0.449862, 1.02436", \
            "0.08003, 0.145686, 0.260585, 0.473968, 1.04846", \
            "0.139792, 0.205449, 0.320348, 0.533731, 1.10822" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : negative_unate;
        timing_type : three_state_enable;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.06");
          values ( \
            "0.0820501, 0.121364, 0.189573, 0.315776, 0.654676", \
            "0.108305, 0.1484, 0.217384, 0.344557, 0.685192", \
            "0.160287, 0.201289, 0.271175, 0.399475, 0.742125", \
            "0.246526, 0.288551, 0.359453, 0.489024, 0.833946", \
            "0.461468, 0.505239, 0.577875, 0.709616, 1.05842" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.06");
          values ( \
            "0.048618, 0.148961, 0.324561, 0.650675, 1.52867", \
            "0.0590777, 0.15942, 0.33502, 0.661134, 1.53913", \
            "0.0795915, 0.179934, 0.355534, 0.681648, 1.55965", \
            "0.113478, 0.21382, 0.38942, 0.715534, 1.59353", \
            "0.19769, 0.298033, 0.473633, 0.799747, 1.67775" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.06");
          values ( \
            "0.0626531, 0.0899702, 0.137185, 0.224398, 0.458326", \
            "0.0842139, 0.112312, 0.160302, 0.248485, 0.484148", \
            "0.126806, 0.155812, 0.204703, 0.294014, 0.531692", \
            "0.197398, 0.227426, 0.277333, 0.367915, 0.607865", \
            "0.37322, 0.404994, 0.456636, 0.549387, 0.793215" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.06");
          values ( \
            "0.0349097, 0.101805, 0.218871, 0.436281, 1.02161", \
            "0.0430222, 0.109917, 0.226984, 0.444393, 1.02973", \
            "0.0588416, 0.125737, 0.242803, 0.460213, 1.04555", \
            "0.0849037, 0.151799, 0.268865, 0.486275, 1.07161", \
            "0.149556, 0.216451, 0.333518, 0.550927, 1.13626" \
          );
        }
      }
      timing () {
        related_pin : "TE_B";
        timing_sense : positive_unate;
        timing_type : three_state_disable;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.06");
          values ( \
            "0.0454403, 0.0486334, 0.0536308, 0.0624412, 0.0852841", \
            "0.0608397, 0.0648136, 0.0705866, 0.0803671, 0.104944", \
            "0.0911094, 0.0959907, 0.102665, 0.113573, 0.140166", \
            "0.141163, 0.147067, 0.154757, 0.166936, 0.195801", \
            "0.26564, 0.27329, 0.282715, 0.297063, 0.329806" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.06");
          values ( \
            "0.0589367, 0.0623906, 0.0678444, 0.0775024, 0.102627", \
            "0.0764877, 0.0807224, 0.0869518, 0.0975799, 0.124439", \
            "0.111061, 0.116203, 0.123334, 0.135089, 0.163964", \
            "0.168286, 0.174451, 0.182598, 0.195624, 0.226771", \
            "0.310693, 0.318604, 0.328485, 0.343681, 0.378706" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.06");
          values ( \
            "0.00198078, 0.00198032, 0.00197951, 0.00197801, 0.00197397", \
            "0.00202367, 0.00202321, 0.0020224, 0.0020209, 0.00201686", \
            "0.00210571, 0.00210525, 0.00210444, 0.00210294, 0.0020989", \
            "0.00223966, 0.0022392, 0.00223839, 0.00223689, 0.00223284", \
            "0.00256989, 0.00256943, 0.00256862, 0.00256712, 0.00256308" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.06");
          values ( \
            "0.00151686, 0.0015164, 0.00151559, 0.00151409, 0.00151005", \
            "0.00155408, 0.00155362, 0.00155281, 0.00155131, 0.00154726", \
            "0.00162478, 0.00162432, 0.00162351, 0.00162201, 0.00161797", \
            "0.00173982, 0.00173936, 0.00173855, 0.00173705, 0.00173301", \
            "0.00202281, 0.00202234, 0.00202153, 0.00202003, 0.00201599" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.06");
          values ( \
            "0.00223511, 0.00223465, 0.00223384, 0.00223234, 0.0022283", \
            "0.00228493, 0.00228447, 0.00228366, 0.00228216, 0.00227811", \
            "0.00238083, 0.00238037, 0.00237956, 0.00237806, 0.00237402", \
            "0.00253788, 0.00253742, 0.00253661, 0.00253511, 0.00253106", \
            "0.00292587, 0.0029254, 0.0029246, 0.00292309, 0.00291905" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.06");
          values ( \
            "0.00179114, 0.00179068, 0.00178987, 0.00178837, 0.00178433", \
            "0.00183214, 0.00183168, 0.00183087, 0.00182937, 0.00182532", \
            "0.0019104, 0.00190994, 0.00190913, 0.00190763, 0.00190359", \
            "0.00203805, 0.00203758, 0.00203677, 0.00203527, 0.00203123", \
            "0.00235253, 0.00235207, 0.00235126, 0.00234976, 0.00234571" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 0.9;
      capacitance : 0.00287367;
      internal_power () {
        when : "TE_B";
        rise_power (passive_energy_5) {
          index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
          values ( \
            "0.0004158, 0.0004272, 0.00045, 0.000488, 0.000583" \
          );
        }
        fall_power (passive_energy_5) {
          index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
          values ( \
            "0.0003804, 0.0003906, 0.000411, 0.000445, 0.00053" \
          );
        }
      }
    }
    pin (TE_B) {
      direction : "input";
      max_transition : 0.9;
      capacitance : 0.00356596;
    }
  }
  cell (ifx_fsf1_1) {
    area : 12.7008;
    cell_footprint : "fsf1";
    cell_leakage_power : 1054.6;
    leakage_power () {
      value : 1318.99;
      when : "!A&!B";
    }
    leakage_power () {
      value : 985.249;
      when : "!A&B";
    }
    leakage_power () {
      value : 1141.43;
      when : "A&!B";
    }
    leakage_power () {
      value : 772.752;
      when : "A&B";
    }
    pin (Y) {
      direction : "output";
      function : "(!A&B)";
      max_capacitance : 0.06;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.06");
          values ( \
            "0.061887, 0.0993101, 0.16421, 0.284268, 0.606623", \
            "0.074059, 0.112263, 0.177938, 0.298966, 0.623056", \
            "0.0978739, 0.136985, 0.203562, 0.325718, 0.651823", \
            "0.137169, 0.177303, 0.244896, 0.368322, 0.6967", \
            "0.234752, 0.276631, 0.345959, 0.471554, 0.80381" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.06");
          values ( \
            "0.0461404, 0.141528, 0.308456, 0.618466, 1.45311", \
            "0.0519057, 0.147293, 0.314222, 0.624231, 1.45887", \
            "0.0630307, 0.158418, 0.325347, 0.635356, 1.47", \
            "0.0812688, 0.176656, 0.343585, 0.653594, 1.48824", \
            "0.126361, 0.221749, 0.388677, 0.698687, 1.53333" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.06");
          values ( \
            "0.064984, 0.0908015, 0.135392, 0.217731, 0.438538", \
            "0.0780362, 0.104634, 0.15, 0.23331, 0.455851", \
            "0.103612, 0.131117, 0.177384, 0.261822, 0.486378", \
            "0.145841, 0.174369, 0.221652, 0.30736, 0.534189", \
            "0.250758, 0.281032, 0.33005, 0.417927, 0.648634" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.06");
          values ( \
            "0.0326766, 0.0958554, 0.206418, 0.411749, 0.964564", \
            "0.0378551, 0.101034, 0.211597, 0.416928, 0.969742", \
            "0.0478065, 0.110985, 0.221548, 0.426879, 0.979694", \
            "0.0640886, 0.127267, 0.23783, 0.443161, 0.995976", \
            "0.104291, 0.16747, 0.278033, 0.483364, 1.03618" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.06");
          values ( \
            "0.0830933, 0.121103, 0.18703, 0.308995, 0.636485", \
            "0.10172, 0.140511, 0.207213, 0.330148, 0.659373", \
            "0.138445, 0.178143, 0.245747, 0.369809, 0.701049", \
            "0.199256, 0.239977, 0.308597, 0.43393, 0.767442", \
            "0.350628, 0.393095, 0.463449, 0.590952, 0.928342" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.06");
          values ( \
            "0.0473303, 0.143957, 0.313053, 0.627089, 1.47257", \
            "0.0542692, 0.150896, 0.319992, 0.634028, 1.47951", \
            "0.0677414, 0.164368, 0.333464, 0.6475, 1.49298", \
            "0.0898915, 0.186518, 0.355614, 0.66965, 1.51513", \
            "0.144764, 0.24139, 0.410487, 0.724522, 1.57" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.06");
          values ( \
            "0.0862718, 0.11235, 0.157397, 0.240584, 0.463672", \
            "0.106757, 0.133616, 0.179438, 0.263595, 0.488418", \
            "0.147198, 0.174964, 0.221688, 0.306973, 0.533811", \
            "0.214203, 0.242992, 0.290732, 0.377287, 0.606398", \
            "0.38106, 0.411595, 0.461069, 0.549794, 0.782783" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.06");
          values ( \
            "0.0338665, 0.0982841, 0.211015, 0.420372, 0.984026", \
            "0.0402186, 0.104636, 0.217367, 0.426724, 0.990378", \
            "0.0525172, 0.116935, 0.229666, 0.439023, 1.00268", \
            "0.0727113, 0.137129, 0.24986, 0.459217, 1.02287", \
            "0.122694, 0.187111, 0.299842, 0.509199, 1.07285" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.06");
          values ( \
            "0.00244744, 0.00244697, 0.00244616, 0.00244466, 0.00244062", \
            "0.00250418, 0.00250372, 0.00250291, 0.00250141, 0.00249737", \
            "0.00261395, 0.00261349, 0.00261268, 0.00261118, 0.00260713", \
            "0.0027941, 0.00279363, 0.00279283, 0.00279132, 0.00278728", \
            "0.00323984, 0.00323938, 0.00323857, 0.00323707, 0.00323302" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.06");
          values ( \
            "0.00214039, 0.00213993, 0.00213912, 0.00213762, 0.00213358", \
            "0.00218958, 0.00218912, 0.00218831, 0.00218681, 0.00218277", \
            "0.00228423, 0.00228376, 0.00228296, 0.00228145, 0.00227741", \
            "0.00243917, 0.00243871, 0.0024379, 0.0024364, 0.00243236", \
            "0.00282191, 0.00282145, 0.00282064, 0.00281914, 0.00281509" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.06");
          values ( \
            "0.00279585, 0.00279539, 0.00279458, 0.00279308, 0.00278903", \
            "0.00285827, 0.00285781, 0.002857, 0.0028555, 0.00285145", \
            "0.00297937, 0.00297891, 0.0029781, 0.0029766, 0.00297256", \
            "0.00317842, 0.00317796, 0.00317715, 0.00317565, 0.00317161", \
            "0.00367142, 0.00367096, 0.00367015, 0.00366864, 0.0036646" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.06");
          values ( \
            "0.00241509, 0.00241463, 0.00241382, 0.00241232, 0.00240828", \
            "0.00246932, 0.00246886, 0.00246805, 0.00246655, 0.00246251", \
            "0.00257405, 0.00257358, 0.00257278, 0.00257127, 0.00256723", \
            "0.00274579, 0.00274533, 0.00274452, 0.00274302, 0.00273898", \
            "0.00317053, 0.00317007, 0.00316926, 0.00316776, 0.00316372" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 0.9;
      capacitance : 0.00313814;
    }
    pin (B) {
      direction : "input";
      max_transition : 0.9;
      capacitance : 0.00264273;
      internal_power () {
        when : "!A";
        rise_power (passive_energy_5) {
          index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
          values ( \
            "0.0005072, 0.0005198, 0.000545, 0.000587, 0.000692" \
          );
        }
        fall_power (passive_energy_5) {
          index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
          values ( \
            "0.0004716, 0.0004824, 0.000504, 0.00054, 0.00063" \
          );
        }
      }
    }
  }
}
