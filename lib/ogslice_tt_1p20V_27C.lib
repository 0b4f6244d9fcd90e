/* ogslice_tt_1p20V_27C: written by make lib (python -m ogslice.characterise), from the netlists that signoff extract writes */
library (ogslice_tt_1p20V_27C) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  default_max_transition : 2.5074;
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_derate_from_library : 1;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 27;
  nom_voltage : 1.2;
  operating_conditions (ogslice_tt_1p20V_27C) {
    process : 1;
    temperature : 27;
    voltage : 1.2;
  }
  default_operating_conditions : ogslice_tt_1p20V_27C;
  lu_table_template (delay_5x5) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  power_lut_template (energy_5x5) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
    index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
  }
  lu_table_template (constraint_3x3) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.0186, 0.3294, 2.5074");
    index_2 ("0.0186, 0.3294, 2.5074");
  }
  lu_table_template (pulse_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.3294, 2.5074");
  }
  power_lut_template (passive_5) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
  }
  cell (ogslice_dice_latch_1) {
    area : 123.379;
    cell_leakage_power : 394.769;
    leakage_power () {
      value : 252.204;
      when : "!D&!GATE_A&!GATE_B&!Q";
    }
    leakage_power () {
      value : 361.83;
      when : "!D&!GATE_A&!GATE_B&Q";
    }
    leakage_power () {
      value : 418.356;
      when : "D&!GATE_A&!GATE_B&!Q";
    }
    leakage_power () {
      value : 278.788;
      when : "D&!GATE_A&!GATE_B&Q";
    }
    leakage_power () {
      value : 515.315;
      when : "!D&GATE_A&GATE_B&!Q";
    }
    leakage_power () {
      value : 542.123;
      when : "D&GATE_A&GATE_B&Q";
    }
    latch (IQ, IQN) {
      enable : "(GATE_A & GATE_B)";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.016901;
      rise_capacitance : 0.0170378;
      fall_capacitance : 0.0167642;
      timing () {
        related_pin : "GATE_A";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "0.31875, 0.4353, 0.884513", \
          "0.400335, 0.534368, 0.974886", \
          "2.11551, 2.22637, 2.39293");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "0.25, 0.38986, 0.839072", \
          "0.45979, 0.587995, 1.04023", \
          "2.17496, 2.32074, 2.67301");
        }
      }
      timing () {
        related_pin : "GATE_B";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "0.31875, 0.4353, 0.884513", \
          "0.400335, 0.534368, 0.974886", \
          "2.11551, 2.22637, 2.39293");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "0.25, 0.38986, 0.839072", \
          "0.45979, 0.587995, 1.04023", \
          "2.17496, 2.32074, 2.67301");
        }
      }
      timing () {
        related_pin : "GATE_A";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "-0.146875, -0.263425, -0.753475", \
          "-0.22846, -0.362493, -0.782592", \
          "-0.55516, -0.642597, -1.12098");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "-0.175, -0.29155, -0.740762", \
          "-0.24493, -0.36148, -0.836983", \
          "-0.530793, -0.650324, -1.41794");
        }
      }
      timing () {
        related_pin : "GATE_B";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "-0.146875, -0.263425, -0.753475", \
          "-0.22846, -0.362493, -0.782592", \
          "-0.55516, -0.642597, -1.12098");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "-0.175, -0.29155, -0.740762", \
          "-0.24493, -0.36148, -0.836983", \
          "-0.530793, -0.650324, -1.41794");
        }
      }
      internal_power () {
        when : "!GATE_A&!GATE_B&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0104304, 0.00978841, 0.00956001, 0.0110891, 0.0140365");
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0135102, 0.0127803, 0.0126632, 0.0142752, 0.0172446");
        }
      }
      internal_power () {
        when : "!GATE_A&!GATE_B&Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0105927, 0.0098951, 0.00966035, 0.0111953, 0.014151");
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0133559, 0.0126854, 0.0125549, 0.0141676, 0.0171267");
        }
      }
    }
    pin (GATE_A) {
      direction : input;
      clock : true;
      capacitance : 0.0126085;
      rise_capacitance : 0.0126392;
      fall_capacitance : 0.0125778;
      timing () {
        related_pin : "GATE_A";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ("0.20625, 0.463368, 1.62682");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00913112, 0.00865562, 0.00851285, 0.00908476, 0.0101874");
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00262708, 0.00230505, 0.00212442, 0.00274982, 0.00402335");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00818233, 0.00771303, 0.00757177, 0.00815422, 0.00926013");
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.003596, 0.00326974, 0.00309057, 0.00373445, 0.00501892");
        }
      }
    }
    pin (GATE_B) {
      direction : input;
      clock : true;
      capacitance : 0.0121112;
      rise_capacitance : 0.0120959;
      fall_capacitance : 0.0121264;
      timing () {
        related_pin : "GATE_B";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ("0.20625, 0.463368, 1.62682");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00913112, 0.00865562, 0.00851285, 0.00908476, 0.0101874");
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00262708, 0.00230505, 0.00212442, 0.00274982, 0.00402335");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00818233, 0.00771303, 0.00757177, 0.00815422, 0.00926013");
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.003596, 0.00326974, 0.00309057, 0.00373445, 0.00501892");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.15675;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.377609, 0.54247, 0.833851, 1.63682, 2.47", \
          "0.410511, 0.575376, 0.866719, 1.66968, 2.50286", \
          "0.509128, 0.674088, 0.965191, 1.76814, 2.60139", \
          "0.770827, 0.937009, 1.22803, 2.03034, 2.86352", \
          "1.00085, 1.16754, 1.45819, 2.2604, 3.0935");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0645737, 0.277655, 0.687907, 1.83252, 3.02499", \
          "0.0644943, 0.277495, 0.687843, 1.8325, 3.02499", \
          "0.0644954, 0.277704, 0.687933, 1.83248, 3.02499", \
          "0.0648316, 0.277843, 0.688137, 1.83252, 3.02498", \
          "0.0646671, 0.277655, 0.688275, 1.83296, 3.02522");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.41573, 0.561015, 0.793734, 1.43049, 2.09142", \
          "0.448071, 0.593294, 0.826021, 1.46276, 2.12369", \
          "0.545558, 0.690735, 0.923411, 1.56013, 2.22106", \
          "0.786167, 0.931854, 1.16444, 1.80099, 2.4619", \
          "0.976307, 1.12158, 1.35358, 1.99066, 2.65184");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0644891, 0.222305, 0.52955, 1.39803, 2.30352", \
          "0.0644868, 0.222132, 0.529544, 1.39804, 2.30352", \
          "0.0644405, 0.22222, 0.529512, 1.39803, 2.30351", \
          "0.0642629, 0.22245, 0.529922, 1.39804, 2.30351", \
          "0.06341, 0.222335, 0.530164, 1.39901, 2.30424");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0664699, 0.0669146, 0.067414, 0.0679626, 0.0681712", \
          "0.0672092, 0.0676427, 0.0681324, 0.0686855, 0.0688881", \
          "0.0725637, 0.072996, 0.0734636, 0.0740099, 0.0742189", \
          "0.090009, 0.090553, 0.0909685, 0.0914299, 0.0916285", \
          "0.110447, 0.111044, 0.111414, 0.111805, 0.111988");
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0678062, 0.0685637, 0.0691099, 0.0695501, 0.0697161", \
          "0.0685725, 0.0693234, 0.0698542, 0.0702875, 0.0704475", \
          "0.074279, 0.0750179, 0.0755328, 0.0759501, 0.0761123", \
          "0.0892173, 0.0899736, 0.09038, 0.0907538, 0.0908744", \
          "0.103749, 0.104507, 0.104843, 0.105144, 0.105279");
        }
      }
      timing () {
        related_pin : "GATE_A";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.408438, 0.572943, 0.862848, 1.66544, 2.49904", \
          "0.441692, 0.606133, 0.895985, 1.69819, 2.5318", \
          "0.556285, 0.72071, 1.01058, 1.81226, 2.64555", \
          "0.922155, 1.08742, 1.37733, 2.17829, 3.01089", \
          "1.26964, 1.43566, 1.72548, 2.5259, 3.35835");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0645576, 0.277748, 0.687913, 1.83253, 3.02497", \
          "0.0645734, 0.277749, 0.687905, 1.8325, 3.02499", \
          "0.0645787, 0.277653, 0.687939, 1.83253, 3.02499", \
          "0.0645318, 0.277594, 0.687926, 1.83252, 3.02497", \
          "0.0641478, 0.277526, 0.687524, 1.83238, 3.02495");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.388481, 0.534489, 0.766458, 1.4026, 2.06329", \
          "0.420705, 0.566545, 0.798396, 1.43445, 2.09521", \
          "0.538054, 0.68374, 0.915281, 1.55115, 2.21197", \
          "0.937776, 1.08252, 1.31441, 1.95021, 2.61097", \
          "1.29866, 1.44293, 1.67485, 2.31087, 2.97151");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0637806, 0.22176, 0.529431, 1.398, 2.3035", \
          "0.0637453, 0.221721, 0.529413, 1.398, 2.3035", \
          "0.063767, 0.221919, 0.529444, 1.398, 2.30349", \
          "0.0647086, 0.222332, 0.529455, 1.39799, 2.30348", \
          "0.0647086, 0.222521, 0.529687, 1.3981, 2.30356");
        }
      }
      timing () {
        related_pin : "GATE_B";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.408438, 0.572943, 0.862848, 1.66544, 2.49904", \
          "0.441692, 0.606133, 0.895985, 1.69819, 2.5318", \
          "0.556285, 0.72071, 1.01058, 1.81226, 2.64555", \
          "0.922155, 1.08742, 1.37733, 2.17829, 3.01089", \
          "1.26964, 1.43566, 1.72548, 2.5259, 3.35835");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0645576, 0.277748, 0.687913, 1.83253, 3.02497", \
          "0.0645734, 0.277749, 0.687905, 1.8325, 3.02499", \
          "0.0645787, 0.277653, 0.687939, 1.83253, 3.02499", \
          "0.0645318, 0.277594, 0.687926, 1.83252, 3.02497", \
          "0.0641478, 0.277526, 0.687524, 1.83238, 3.02495");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.388481, 0.534489, 0.766458, 1.4026, 2.06329", \
          "0.420705, 0.566545, 0.798396, 1.43445, 2.09521", \
          "0.538054, 0.68374, 0.915281, 1.55115, 2.21197", \
          "0.937776, 1.08252, 1.31441, 1.95021, 2.61097", \
          "1.29866, 1.44293, 1.67485, 2.31087, 2.97151");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0637806, 0.22176, 0.529431, 1.398, 2.3035", \
          "0.0637453, 0.221721, 0.529413, 1.398, 2.3035", \
          "0.063767, 0.221919, 0.529444, 1.398, 2.30349", \
          "0.0647086, 0.222332, 0.529455, 1.39799, 2.30348", \
          "0.0647086, 0.222521, 0.529687, 1.3981, 2.30356");
        }
      }
      internal_power () {
        related_pin : "GATE_A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0695887, 0.0699812, 0.0702501, 0.0706663, 0.0708683", \
          "0.0705899, 0.070959, 0.0712258, 0.0715891, 0.0717916", \
          "0.0778632, 0.0782391, 0.0784977, 0.0787901, 0.0789593", \
          "0.103193, 0.103651, 0.103901, 0.104104, 0.104188", \
          "0.12793, 0.128466, 0.128715, 0.128877, 0.128926");
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0684735, 0.0693516, 0.0697045, 0.0700176, 0.0701266", \
          "0.0685095, 0.0693491, 0.0696879, 0.0699714, 0.0700917", \
          "0.0752218, 0.0760261, 0.0763136, 0.0765812, 0.0767202", \
          "0.10135, 0.101975, 0.1023, 0.102554, 0.102682", \
          "0.126689, 0.127243, 0.127559, 0.127823, 0.127921");
        }
      }
      internal_power () {
        related_pin : "GATE_B";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0695887, 0.0699812, 0.0702501, 0.0706663, 0.0708683", \
          "0.0705899, 0.070959, 0.0712258, 0.0715891, 0.0717916", \
          "0.0778632, 0.0782391, 0.0784977, 0.0787901, 0.0789593", \
          "0.103193, 0.103651, 0.103901, 0.104104, 0.104188", \
          "0.12793, 0.128466, 0.128715, 0.128877, 0.128926");
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0684735, 0.0693516, 0.0697045, 0.0700176, 0.0701266", \
          "0.0685095, 0.0693491, 0.0696879, 0.0699714, 0.0700917", \
          "0.0752218, 0.0760261, 0.0763136, 0.0765812, 0.0767202", \
          "0.10135, 0.101975, 0.1023, 0.102554, 0.102682", \
          "0.126689, 0.127243, 0.127559, 0.127823, 0.127921");
        }
      }
    }
  }
  cell (ogslice_dice_srlatch_1) {
    area : 87.0912;
    cell_leakage_power : 229.852;
    leakage_power () {
      value : 187.601;
      when : "!SA&!SB&RESET_BA&RESET_BB&!Q";
    }
    leakage_power () {
      value : 208.963;
      when : "!SA&!SB&RESET_BA&RESET_BB&Q";
    }
    leakage_power () {
      value : 282.668;
      when : "SA&SB&RESET_BA&RESET_BB&Q";
    }
    leakage_power () {
      value : 220.796;
      when : "!SA&!SB&!RESET_BA&!RESET_BB&!Q";
    }
    leakage_power () {
      value : 249.234;
      when : "SA&SB&!RESET_BA&!RESET_BB&!Q";
    }
    latch (IQ, IQN) {
      preset : "(SA & SB)";
      clear : "(!RESET_BA & !RESET_BB)";
      clear_preset_var1 : L;
      clear_preset_var2 : H;
    }
    pin (SA) {
      direction : input;
      capacitance : 0.0101331;
      rise_capacitance : 0.00996322;
      fall_capacitance : 0.0103029;
      timing () {
        related_pin : "SA";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ("0.23125, 0.589105, 3.2602");
        }
      }
      internal_power () {
        when : "!RESET_BA&!RESET_BB&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.000308003, 0.000301912, 0.000310361, 0.000338419, 0.000362092");
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("7.20875e-05, 8.49404e-05, 8.915e-05, 0.000101729, 0.000110404");
        }
      }
      internal_power () {
        when : "RESET_BA&RESET_BB&Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00394444, 0.00396516, 0.00397478, 0.00399294, 0.00400319");
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("-0.00393041, -0.00393504, -0.00393571, -0.00392995, -0.0039225");
        }
      }
    }
    pin (SB) {
      direction : input;
      capacitance : 0.0120262;
      rise_capacitance : 0.0119835;
      fall_capacitance : 0.0120689;
      timing () {
        related_pin : "SB";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ("0.23125, 0.589105, 3.2602");
        }
      }
      internal_power () {
        when : "!RESET_BA&!RESET_BB&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.000308003, 0.000301912, 0.000310361, 0.000338419, 0.000362092");
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("7.20875e-05, 8.49404e-05, 8.915e-05, 0.000101729, 0.000110404");
        }
      }
      internal_power () {
        when : "RESET_BA&RESET_BB&Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00394444, 0.00396516, 0.00397478, 0.00399294, 0.00400319");
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("-0.00393041, -0.00393504, -0.00393571, -0.00392995, -0.0039225");
        }
      }
    }
    pin (RESET_BA) {
      direction : input;
      capacitance : 0.0116795;
      rise_capacitance : 0.0117391;
      fall_capacitance : 0.0116198;
      timing () {
        related_pin : "SA";
        timing_type : recovery_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "0.275, 0.39155, 1.33081", \
          "0.48479, 0.60134, 1.5378", \
          "2.28164, 2.33991, 3.35836");
        }
      }
      timing () {
        related_pin : "SB";
        timing_type : recovery_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "0.275, 0.39155, 1.33081", \
          "0.48479, 0.60134, 1.5378", \
          "2.28164, 2.33991, 3.35836");
        }
      }
      timing () {
        related_pin : "SA";
        timing_type : removal_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "-0.23125, -0.3478, -1.24622", \
          "-0.41773, -0.522625, -1.45615", \
          "-1.80621, -1.85865, -2.92724");
        }
      }
      timing () {
        related_pin : "SB";
        timing_type : removal_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "-0.23125, -0.3478, -1.24622", \
          "-0.41773, -0.522625, -1.45615", \
          "-1.80621, -1.85865, -2.92724");
        }
      }
      timing () {
        related_pin : "RESET_BA";
        timing_type : min_pulse_width;
        fall_constraint (pulse_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ("0.3125, 0.68546, 3.79392");
        }
      }
      internal_power () {
        when : "!SA&!SB&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("-0.00249315, -0.00249517, -0.00249746, -0.00248836, -0.00247733");
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00250441, 0.00250058, 0.0025003, 0.00250674, 0.00251198");
        }
      }
    }
    pin (RESET_BB) {
      direction : input;
      capacitance : 0.0130342;
      rise_capacitance : 0.0131078;
      fall_capacitance : 0.0129606;
      timing () {
        related_pin : "SA";
        timing_type : recovery_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "0.275, 0.39155, 1.33081", \
          "0.48479, 0.60134, 1.5378", \
          "2.28164, 2.33991, 3.35836");
        }
      }
      timing () {
        related_pin : "SB";
        timing_type : recovery_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "0.275, 0.39155, 1.33081", \
          "0.48479, 0.60134, 1.5378", \
          "2.28164, 2.33991, 3.35836");
        }
      }
      timing () {
        related_pin : "SA";
        timing_type : removal_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "-0.23125, -0.3478, -1.24622", \
          "-0.41773, -0.522625, -1.45615", \
          "-1.80621, -1.85865, -2.92724");
        }
      }
      timing () {
        related_pin : "SB";
        timing_type : removal_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "-0.23125, -0.3478, -1.24622", \
          "-0.41773, -0.522625, -1.45615", \
          "-1.80621, -1.85865, -2.92724");
        }
      }
      timing () {
        related_pin : "RESET_BB";
        timing_type : min_pulse_width;
        fall_constraint (pulse_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ("0.3125, 0.68546, 3.79392");
        }
      }
      internal_power () {
        when : "!SA&!SB&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("-0.00249315, -0.00249517, -0.00249746, -0.00248836, -0.00247733");
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00250441, 0.00250058, 0.0025003, 0.00250674, 0.00251198");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.15856;
      timing () {
        related_pin : "SA";
        timing_sense : positive_unate;
        timing_type : preset;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.553312, 0.731597, 1.02012, 1.81899, 2.65062", \
          "0.586492, 0.764808, 1.05328, 1.85215, 2.68379", \
          "0.722611, 0.900942, 1.18928, 1.98814, 2.81979", \
          "1.33912, 1.51753, 1.80598, 2.60484, 3.43651", \
          "2.12877, 2.307, 2.59554, 3.3944, 4.2261");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0559269, 0.262462, 0.670071, 1.81448, 3.00696", \
          "0.0557883, 0.262489, 0.670062, 1.81447, 3.00697", \
          "0.0557189, 0.262431, 0.670057, 1.81446, 3.00697", \
          "0.0558088, 0.262497, 0.670061, 1.81447, 3.00697", \
          "0.0556148, 0.262495, 0.670062, 1.81448, 3.00697");
        }
      }
      timing () {
        related_pin : "SB";
        timing_sense : positive_unate;
        timing_type : preset;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.553312, 0.731597, 1.02012, 1.81899, 2.65062", \
          "0.586492, 0.764808, 1.05328, 1.85215, 2.68379", \
          "0.722611, 0.900942, 1.18928, 1.98814, 2.81979", \
          "1.33912, 1.51753, 1.80598, 2.60484, 3.43651", \
          "2.12877, 2.307, 2.59554, 3.3944, 4.2261");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0559269, 0.262462, 0.670071, 1.81448, 3.00696", \
          "0.0557883, 0.262489, 0.670062, 1.81447, 3.00697", \
          "0.0557189, 0.262431, 0.670057, 1.81446, 3.00697", \
          "0.0558088, 0.262497, 0.670061, 1.81447, 3.00697", \
          "0.0556148, 0.262495, 0.670062, 1.81448, 3.00697");
        }
      }
      internal_power () {
        related_pin : "SA";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0738195, 0.0742175, 0.0743473, 0.0744372, 0.0744704", \
          "0.0731562, 0.0735539, 0.0736754, 0.0737626, 0.0737963", \
          "0.0817403, 0.0821408, 0.0822295, 0.0823097, 0.0823437", \
          "0.137403, 0.137801, 0.137914, 0.137984, 0.138015", \
          "0.208594, 0.208961, 0.209071, 0.209133, 0.209161");
        }
      }
      internal_power () {
        related_pin : "SB";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0738195, 0.0742175, 0.0743473, 0.0744372, 0.0744704", \
          "0.0731562, 0.0735539, 0.0736754, 0.0737626, 0.0737963", \
          "0.0817403, 0.0821408, 0.0822295, 0.0823097, 0.0823437", \
          "0.137403, 0.137801, 0.137914, 0.137984, 0.138015", \
          "0.208594, 0.208961, 0.209071, 0.209133, 0.209161");
        }
      }
      timing () {
        related_pin : "RESET_BA";
        when : "!SA&!SB";
        sdf_cond : "!SA&!SB";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.641929, 0.807463, 1.04063, 1.6755, 2.33571", \
          "0.682586, 0.847915, 1.08121, 1.71579, 2.37603", \
          "0.832247, 0.997592, 1.23072, 1.86537, 2.52533", \
          "1.50565, 1.67097, 1.90403, 2.53876, 3.19885", \
          "2.4226, 2.58792, 2.82091, 3.45552, 4.11569");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0612255, 0.219236, 0.519283, 1.38491, 2.29035", \
          "0.061224, 0.219237, 0.519291, 1.38491, 2.29035", \
          "0.0613552, 0.219236, 0.519282, 1.38492, 2.29034", \
          "0.061394, 0.219237, 0.519278, 1.38491, 2.29034", \
          "0.0613594, 0.219235, 0.519198, 1.38492, 2.29034");
        }
      }
      timing () {
        related_pin : "RESET_BB";
        when : "!SA&!SB";
        sdf_cond : "!SA&!SB";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.641929, 0.807463, 1.04063, 1.6755, 2.33571", \
          "0.682586, 0.847915, 1.08121, 1.71579, 2.37603", \
          "0.832247, 0.997592, 1.23072, 1.86537, 2.52533", \
          "1.50565, 1.67097, 1.90403, 2.53876, 3.19885", \
          "2.4226, 2.58792, 2.82091, 3.45552, 4.11569");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0612255, 0.219236, 0.519283, 1.38491, 2.29035", \
          "0.061224, 0.219237, 0.519291, 1.38491, 2.29035", \
          "0.0613552, 0.219236, 0.519282, 1.38492, 2.29034", \
          "0.061394, 0.219237, 0.519278, 1.38491, 2.29034", \
          "0.0613594, 0.219235, 0.519198, 1.38492, 2.29034");
        }
      }
      internal_power () {
        related_pin : "RESET_BA";
        when : "!SA&!SB";
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0979191, 0.0983099, 0.0984289, 0.098574, 0.0986269", \
          "0.099177, 0.0995089, 0.099647, 0.0997002, 0.0997501", \
          "0.111982, 0.112319, 0.112419, 0.112479, 0.112452", \
          "0.18547, 0.185806, 0.185885, 0.185966, 0.185966", \
          "0.289649, 0.289977, 0.290053, 0.290095, 0.290108");
        }
      }
      internal_power () {
        related_pin : "RESET_BB";
        when : "!SA&!SB";
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0979191, 0.0983099, 0.0984289, 0.098574, 0.0986269", \
          "0.099177, 0.0995089, 0.099647, 0.0997002, 0.0997501", \
          "0.111982, 0.112319, 0.112419, 0.112479, 0.112452", \
          "0.18547, 0.185806, 0.185885, 0.185966, 0.185966", \
          "0.289649, 0.289977, 0.290053, 0.290095, 0.290108");
        }
      }
      timing () {
        related_pin : "RESET_BA";
        when : "SA&SB";
        sdf_cond : "SA&SB";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.694642, 0.860184, 1.09346, 1.72827, 2.3884", \
          "0.73235, 0.897921, 1.13093, 1.76574, 2.42596", \
          "0.877455, 1.04269, 1.27577, 1.91042, 2.57059", \
          "1.54046, 1.70589, 1.93893, 2.57355, 3.23375", \
          "2.45736, 2.62271, 2.85565, 3.49039, 4.15058");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0609916, 0.219237, 0.519266, 1.3849, 2.29034", \
          "0.0612618, 0.21923, 0.519265, 1.38491, 2.29034", \
          "0.061345, 0.219234, 0.519276, 1.38489, 2.29034", \
          "0.0611864, 0.219125, 0.51928, 1.38488, 2.29034", \
          "0.0615639, 0.219218, 0.519288, 1.38491, 2.29035");
        }
      }
      timing () {
        related_pin : "RESET_BB";
        when : "SA&SB";
        sdf_cond : "SA&SB";
        timing_sense : positive_unate;
        timing_type : clear;
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.694642, 0.860184, 1.09346, 1.72827, 2.3884", \
          "0.73235, 0.897921, 1.13093, 1.76574, 2.42596", \
          "0.877455, 1.04269, 1.27577, 1.91042, 2.57059", \
          "1.54046, 1.70589, 1.93893, 2.57355, 3.23375", \
          "2.45736, 2.62271, 2.85565, 3.49039, 4.15058");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0609916, 0.219237, 0.519266, 1.3849, 2.29034", \
          "0.0612618, 0.21923, 0.519265, 1.38491, 2.29034", \
          "0.061345, 0.219234, 0.519276, 1.38489, 2.29034", \
          "0.0611864, 0.219125, 0.51928, 1.38488, 2.29034", \
          "0.0615639, 0.219218, 0.519288, 1.38491, 2.29035");
        }
      }
      internal_power () {
        related_pin : "RESET_BA";
        when : "SA&SB";
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.112012, 0.112404, 0.1126, 0.11276, 0.112801", \
          "0.11242, 0.11284, 0.112962, 0.113104, 0.113161", \
          "0.12393, 0.124258, 0.124385, 0.124479, 0.124519", \
          "0.194563, 0.194914, 0.195007, 0.195077, 0.195117", \
          "0.298702, 0.299035, 0.299091, 0.299181, 0.299208");
        }
      }
      internal_power () {
        related_pin : "RESET_BB";
        when : "SA&SB";
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.112012, 0.112404, 0.1126, 0.11276, 0.112801", \
          "0.11242, 0.11284, 0.112962, 0.113104, 0.113161", \
          "0.12393, 0.124258, 0.124385, 0.124479, 0.124519", \
          "0.194563, 0.194914, 0.195007, 0.195077, 0.195117", \
          "0.298702, 0.299035, 0.299091, 0.299181, 0.299208");
        }
      }
      timing () {
        related_pin : "RESET_BA";
        when : "SA&SB";
        sdf_cond : "SA&SB";
        timing_sense : positive_unate;
        timing_type : preset;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.558864, 0.737327, 1.02604, 1.82515, 2.65699", \
          "0.58236, 0.760874, 1.04945, 1.84865, 2.68054", \
          "0.677947, 0.856255, 1.14479, 1.94382, 2.77559", \
          "1.09989, 1.27818, 1.56677, 2.36571, 3.19748", \
          "1.61128, 1.79009, 2.07971, 2.87888, 3.71065");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0558875, 0.262599, 0.670012, 1.81448, 3.00695", \
          "0.0558546, 0.262498, 0.670001, 1.81448, 3.00695", \
          "0.0558822, 0.262493, 0.670018, 1.81448, 3.00695", \
          "0.0555483, 0.262428, 0.670069, 1.81447, 3.00695", \
          "0.0560511, 0.263497, 0.671267, 1.8146, 3.00696");
        }
      }
      timing () {
        related_pin : "RESET_BB";
        when : "SA&SB";
        sdf_cond : "SA&SB";
        timing_sense : positive_unate;
        timing_type : preset;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.558864, 0.737327, 1.02604, 1.82515, 2.65699", \
          "0.58236, 0.760874, 1.04945, 1.84865, 2.68054", \
          "0.677947, 0.856255, 1.14479, 1.94382, 2.77559", \
          "1.09989, 1.27818, 1.56677, 2.36571, 3.19748", \
          "1.61128, 1.79009, 2.07971, 2.87888, 3.71065");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0558875, 0.262599, 0.670012, 1.81448, 3.00695", \
          "0.0558546, 0.262498, 0.670001, 1.81448, 3.00695", \
          "0.0558822, 0.262493, 0.670018, 1.81448, 3.00695", \
          "0.0555483, 0.262428, 0.670069, 1.81447, 3.00695", \
          "0.0560511, 0.263497, 0.671267, 1.8146, 3.00696");
        }
      }
      internal_power () {
        related_pin : "RESET_BA";
        when : "SA&SB";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0829535, 0.0833779, 0.0835272, 0.0836371, 0.0836961", \
          "0.0818943, 0.082312, 0.0824279, 0.0825314, 0.0825777", \
          "0.0886949, 0.0890567, 0.0891428, 0.0891826, 0.0891895", \
          "0.134405, 0.134757, 0.134853, 0.134876, 0.134877", \
          "0.190641, 0.190995, 0.191085, 0.191106, 0.191106");
        }
      }
      internal_power () {
        related_pin : "RESET_BB";
        when : "SA&SB";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0829535, 0.0833779, 0.0835272, 0.0836371, 0.0836961", \
          "0.0818943, 0.082312, 0.0824279, 0.0825314, 0.0825777", \
          "0.0886949, 0.0890567, 0.0891428, 0.0891826, 0.0891895", \
          "0.134405, 0.134757, 0.134853, 0.134876, 0.134877", \
          "0.190641, 0.190995, 0.191085, 0.191106, 0.191106");
        }
      }
    }
  }
}
