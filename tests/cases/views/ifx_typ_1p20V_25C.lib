/* Two-cell test library for the views readers in the kit's form; every value is made up. */

library (ifx_typ_1p20V_25C) {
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
  nom_temperature : 25;
  nom_voltage : 1.2;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  operating_conditions (ifx_typ_1p20V_25C) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : ifx_typ_1p20V_25C;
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
    cell_leakage_power : 71.5545;
    leakage_power () {
      value : 71.4183;
      when : "!A&!TE_B";
    }
    leakage_power () {
      value : 93.2051;
      when : "A&!TE_B";
    }
    leakage_power () {
      value : 58.6627;
      when : "!A&TE_B";
    }
    leakage_power () {
      value : 62.9318;
      when : "A&TE_B";
    }
    pin (Z) {
      direction : "output";
      function : "!A";
      three_state : "TE_B";
      capacitance : 0.00231577;
      max_capacitance : 0.06;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.06");
          values ( \
            "0.0321375, 0.0559365, 0.0972223, 0.173607, 0.378722", \
            "0.046385, 0.0706629, 0.112425, 0.189405, 0.395583", \
            "0.0745554, 0.09939, 0.141705, 0.219377, 0.426792", \
            "0.121263, 0.146725, 0.189663, 0.268115, 0.476923", \
            "0.237629, 0.264162, 0.308165, 0.387947, 0.599135" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.06");
          values ( \
            "0.028927, 0.088967, 0.194037, 0.389167, 0.914517", \
            "0.034984, 0.095024, 0.200094, 0.395224, 0.920574", \
            "0.0468491, 0.106889, 0.211959, 0.407089, 0.932439", \
            "0.0664382, 0.126478, 0.231548, 0.426678, 0.952028", \
            "0.115102, 0.175142, 0.280212, 0.475342, 1.00069" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.06");
          values ( \
            "0.0256375, 0.0417565, 0.0696023, 0.121027, 0.258942", \
            "0.037845, 0.0544429, 0.0827646, 0.134785, 0.273763", \
            "0.0619354, 0.07909, 0.107965, 0.160677, 0.300892", \
            "0.101843, 0.119625, 0.149123, 0.202615, 0.344223", \
            "0.201209, 0.220062, 0.250625, 0.305447, 0.449435" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.06");
          values ( \
            "0.020707, 0.060987, 0.131477, 0.262387, 0.614837", \
            "0.025324, 0.065604, 0.136094, 0.267004, 0.619454", \
            "0.0343091, 0.0745891, 0.145079, 0.275989, 0.628439", \
            "0.0490982, 0.0893782, 0.159868, 0.290778, 0.643228", \
            "0.0857622, 0.126042, 0.196532, 0.327442, 0.679892" \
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
            "0.0503375, 0.0744565, 0.116302, 0.193727, 0.401642", \
            "0.066445, 0.0910429, 0.133365, 0.211385, 0.420363", \
            "0.0983354, 0.12349, 0.166365, 0.245077, 0.455292", \
            "0.151243, 0.177025, 0.220523, 0.300015, 0.511623", \
            "0.283109, 0.309962, 0.354525, 0.435347, 0.649335" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.06");
          values ( \
            "0.029827, 0.091387, 0.199117, 0.399187, 0.937837", \
            "0.036244, 0.097804, 0.205534, 0.405604, 0.944254", \
            "0.0488291, 0.110389, 0.218119, 0.418189, 0.956839", \
            "0.0696182, 0.131178, 0.238908, 0.438978, 0.977628", \
            "0.121282, 0.182842, 0.290572, 0.490642, 1.02929" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.06");
          values ( \
            "0.0384375, 0.0551965, 0.0841623, 0.137667, 0.281182", \
            "0.051665, 0.0689029, 0.0983446, 0.152445, 0.297023", \
            "0.0777954, 0.09559, 0.125585, 0.180377, 0.326192", \
            "0.121103, 0.139525, 0.170143, 0.225715, 0.372923", \
            "0.228969, 0.248462, 0.280145, 0.337047, 0.486635" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.06");
          values ( \
            "0.021417, 0.062457, 0.134277, 0.267657, 0.626757", \
            "0.026394, 0.067434, 0.139254, 0.272634, 0.631734", \
            "0.0360991, 0.0771391, 0.148959, 0.282339, 0.641439", \
            "0.0520882, 0.0931282, 0.164948, 0.298328, 0.657428", \
            "0.0917522, 0.132792, 0.204612, 0.337992, 0.697092" \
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
            "0.0278775, 0.0298365, 0.0329023, 0.0383075, 0.0523215", \
            "0.037325, 0.0397629, 0.0433046, 0.0493049, 0.064383", \
            "0.0558954, 0.05889, 0.0629848, 0.0696768, 0.0859916", \
            "0.0866029, 0.0902249, 0.094943, 0.102415, 0.120123", \
            "0.162969, 0.167662, 0.173445, 0.182247, 0.202335" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.06");
          values ( \
            "0.0361575, 0.0382765, 0.0416223, 0.0475475, 0.0629615", \
            "0.046925, 0.0495229, 0.0533446, 0.0598649, 0.076343", \
            "0.0681354, 0.07129, 0.0756648, 0.0828768, 0.100592", \
            "0.103243, 0.107025, 0.112023, 0.120015, 0.139123", \
            "0.190609, 0.195462, 0.201525, 0.210847, 0.232335" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.06");
          values ( \
            "0.00188633, 0.00188589, 0.00188512, 0.00188369, 0.00187984", \
            "0.00192718, 0.00192674, 0.00192597, 0.00192454, 0.00192069", \
            "0.00200531, 0.00200487, 0.0020041, 0.00200267, 0.00199882", \
            "0.00213286, 0.00213242, 0.00213165, 0.00213022, 0.00212637", \
            "0.00244735, 0.00244691, 0.00244614, 0.00244471, 0.00244086" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.06");
          values ( \
            "0.00144453, 0.00144409, 0.00144332, 0.00144189, 0.00143804", \
            "0.00147998, 0.00147954, 0.00147877, 0.00147734, 0.00147349", \
            "0.00154731, 0.00154687, 0.0015461, 0.00154467, 0.00154082", \
            "0.00165686, 0.00165642, 0.00165565, 0.00165422, 0.00165037", \
            "0.00192635, 0.00192591, 0.00192514, 0.00192371, 0.00191986" \
          );
        }
      }
      internal_power () {
        related_pin : "TE_B";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.06");
          values ( \
            "0.00212853, 0.00212809, 0.00212732, 0.00212589, 0.00212204", \
            "0.00217598, 0.00217554, 0.00217477, 0.00217334, 0.00216949", \
            "0.00226731, 0.00226687, 0.0022661, 0.00226467, 0.00226082", \
            "0.00241686, 0.00241642, 0.00241565, 0.00241422, 0.00241037", \
            "0.00278635, 0.00278591, 0.00278514, 0.00278371, 0.00277986" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.06");
          values ( \
            "0.00170573, 0.00170529, 0.00170452, 0.00170309, 0.00169924", \
            "0.00174478, 0.00174434, 0.00174357, 0.00174214, 0.00173829", \
            "0.00181931, 0.00181887, 0.0018181, 0.00181667, 0.00181282", \
            "0.00194086, 0.00194042, 0.00193965, 0.00193822, 0.00193437", \
            "0.00224035, 0.00223991, 0.00223914, 0.00223771, 0.00223386" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 0.9;
      capacitance : 0.00276314;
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
      capacitance : 0.00342881;
    }
  }
  cell (ifx_fsf1_1) {
    area : 12.7008;
    cell_footprint : "fsf1";
    cell_leakage_power : 90.1371;
    leakage_power () {
      value : 112.734;
      when : "!A&!B";
    }
    leakage_power () {
      value : 84.2093;
      when : "!A&B";
    }
    leakage_power () {
      value : 97.5581;
      when : "A&!B";
    }
    leakage_power () {
      value : 66.0472;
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
            "0.0379675, 0.0609265, 0.100742, 0.174397, 0.372162", \
            "0.045435, 0.0688729, 0.109165, 0.183415, 0.382243", \
            "0.0600454, 0.08404, 0.124885, 0.199827, 0.399892", \
            "0.0841529, 0.108775, 0.150243, 0.225965, 0.427423", \
            "0.144019, 0.169712, 0.212245, 0.289297, 0.493135" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.06");
          values ( \
            "0.028307, 0.086827, 0.189237, 0.379427, 0.891477", \
            "0.031844, 0.090364, 0.192774, 0.382964, 0.895014", \
            "0.0386691, 0.0971891, 0.199599, 0.389789, 0.901839", \
            "0.0498582, 0.108378, 0.210788, 0.400978, 0.913028", \
            "0.0775222, 0.136042, 0.238452, 0.428642, 0.940692" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.06");
          values ( \
            "0.0398675, 0.0557065, 0.0830623, 0.133577, 0.269042", \
            "0.047875, 0.0641929, 0.0920246, 0.143135, 0.279663", \
            "0.0635654, 0.08044, 0.108825, 0.160627, 0.298392", \
            "0.0894729, 0.106975, 0.135983, 0.188565, 0.327723", \
            "0.153839, 0.172412, 0.202485, 0.256397, 0.397935" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.06");
          values ( \
            "0.020047, 0.058807, 0.126637, 0.252607, 0.591757", \
            "0.023224, 0.061984, 0.129814, 0.255784, 0.594934", \
            "0.0293291, 0.0680891, 0.135919, 0.261889, 0.601039", \
            "0.0393182, 0.0780782, 0.145908, 0.271878, 0.611028", \
            "0.0639822, 0.102742, 0.170572, 0.296542, 0.635692" \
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
            "0.0509775, 0.0742965, 0.114742, 0.189567, 0.390482", \
            "0.062405, 0.0862029, 0.127125, 0.202545, 0.404523", \
            "0.0849354, 0.10929, 0.150765, 0.226877, 0.430092", \
            "0.122243, 0.147225, 0.189323, 0.266215, 0.470823", \
            "0.215109, 0.241162, 0.284325, 0.362547, 0.569535" \
          );
        }
        rise_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.06");
          values ( \
            "0.029037, 0.088317, 0.192057, 0.384717, 0.903417", \
            "0.033294, 0.092574, 0.196314, 0.388974, 0.907674", \
            "0.0415591, 0.100839, 0.204579, 0.397239, 0.915939", \
            "0.0551482, 0.114428, 0.218168, 0.410828, 0.929528", \
            "0.0888122, 0.148092, 0.251832, 0.444492, 0.963192" \
          );
        }
        cell_fall (delay_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.06");
          values ( \
            "0.0529275, 0.0689265, 0.0965623, 0.147597, 0.284462", \
            "0.065495, 0.0819729, 0.110085, 0.161715, 0.299643", \
            "0.0903054, 0.10734, 0.136005, 0.188327, 0.327492", \
            "0.131413, 0.149075, 0.178363, 0.231465, 0.372023", \
            "0.233779, 0.252512, 0.282865, 0.337297, 0.480235" \
          );
        }
        fall_transition (delay_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.06");
          values ( \
            "0.020777, 0.060297, 0.129457, 0.257897, 0.603697", \
            "0.024674, 0.064194, 0.133354, 0.261794, 0.607594", \
            "0.0322191, 0.0717391, 0.140899, 0.269339, 0.615139", \
            "0.0446082, 0.0841282, 0.153288, 0.281728, 0.627528", \
            "0.0752722, 0.114792, 0.183952, 0.312392, 0.658192" \
          );
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.06");
          values ( \
            "0.00233073, 0.00233029, 0.00232952, 0.00232809, 0.00232424", \
            "0.00238478, 0.00238434, 0.00238357, 0.00238214, 0.00237829", \
            "0.00248931, 0.00248887, 0.0024881, 0.00248667, 0.00248282", \
            "0.00266086, 0.00266042, 0.00265965, 0.00265822, 0.00265437", \
            "0.00308535, 0.00308491, 0.00308414, 0.00308271, 0.00307886" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.06");
          values ( \
            "0.00203833, 0.00203789, 0.00203712, 0.00203569, 0.00203184", \
            "0.00208518, 0.00208474, 0.00208397, 0.00208254, 0.00207869", \
            "0.00217531, 0.00217487, 0.0021741, 0.00217267, 0.00216882", \
            "0.00232286, 0.00232242, 0.00232165, 0.00232022, 0.00231637", \
            "0.00268735, 0.00268691, 0.00268614, 0.00268471, 0.00268086" \
          );
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.06");
          values ( \
            "0.00266253, 0.00266209, 0.00266132, 0.00265989, 0.00265604", \
            "0.00272198, 0.00272154, 0.00272077, 0.00271934, 0.00271549", \
            "0.00283731, 0.00283687, 0.0028361, 0.00283467, 0.00283082", \
            "0.00302686, 0.00302642, 0.00302565, 0.00302422, 0.00302037", \
            "0.00349635, 0.00349591, 0.00349514, 0.00349371, 0.00348986" \
          );
        }
        fall_power (energy_5x5) {
          index_1 ("0.02, 0.08, 0.2, 0.4, 0.9");
          index_2 ("0.001, 0.005, 0.012, 0.025, 0.06");
          values ( \
            "0.00229993, 0.00229949, 0.00229872, 0.00229729, 0.00229344", \
            "0.00235158, 0.00235114, 0.00235037, 0.00234894, 0.00234509", \
            "0.00245131, 0.00245087, 0.0024501, 0.00244867, 0.00244482", \
            "0.00261486, 0.00261442, 0.00261365, 0.00261222, 0.00260837", \
            "0.00301935, 0.00301891, 0.00301814, 0.00301671, 0.00301286" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      max_transition : 0.9;
      capacitance : 0.00301744;
    }
    pin (B) {
      direction : "input";
      max_transition : 0.9;
      capacitance : 0.00254109;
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
