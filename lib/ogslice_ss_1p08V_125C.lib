/* ogslice_ss_1p08V_125C: written by make lib (python -m ogslice.characterise), from the netlists that signoff extract writes */
library (ogslice_ss_1p08V_125C) {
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
  nom_temperature : 125;
  nom_voltage : 1.08;
  operating_conditions (ogslice_ss_1p08V_125C) {
    process : 1;
    temperature : 125;
    voltage : 1.08;
  }
  default_operating_conditions : ogslice_ss_1p08V_125C;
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
  cell (ogslice_dice_latch_1) {
    area : 83.4624;
    cell_leakage_power : 1459.95;
    leakage_power () {
      value : 938.577;
      when : "!D&!GATE_A&!GATE_B&!Q";
    }
    leakage_power () {
      value : 1101.94;
      when : "!D&!GATE_A&!GATE_B&Q";
    }
    leakage_power () {
      value : 1436.28;
      when : "D&!GATE_A&!GATE_B&!Q";
    }
    leakage_power () {
      value : 1155.8;
      when : "D&!GATE_A&!GATE_B&Q";
    }
    leakage_power () {
      value : 1954.95;
      when : "!D&GATE_A&GATE_B&!Q";
    }
    leakage_power () {
      value : 2172.17;
      when : "D&GATE_A&GATE_B&Q";
    }
    latch (IQ, IQN) {
      enable : "(GATE_A & GATE_B)";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0153791;
      rise_capacitance : 0.0154135;
      fall_capacitance : 0.0153447;
      timing () {
        related_pin : "GATE_A";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "0.9, 1.05, 2.05", \
          "1, 1.1, 1.9", \
          "2.4, 2.55, 3.15");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "0.6375, 0.7625, 1.5", \
          "0.825, 0.95, 1.7", \
          "2.5, 2.6, 3.2");
        }
      }
      timing () {
        related_pin : "GATE_B";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "0.9, 1.05, 2.05", \
          "1, 1.1, 1.9", \
          "2.4, 2.55, 3.15");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "0.6375, 0.7625, 1.5", \
          "0.825, 0.95, 1.7", \
          "2.5, 2.6, 3.2");
        }
      }
      timing () {
        related_pin : "GATE_A";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "-0.4375, -0.5875, -1.575", \
          "-0.525, -0.675, -1.65", \
          "-1.55, -1.7, -2.7");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "-0.5, -0.6375, -1.375", \
          "-0.5875, -0.725, -1.475", \
          "-1.6, -1.75, -2.7");
        }
      }
      timing () {
        related_pin : "GATE_B";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "-0.4375, -0.5875, -1.575", \
          "-0.525, -0.675, -1.65", \
          "-1.55, -1.7, -2.7");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "-0.5, -0.6375, -1.375", \
          "-0.5875, -0.725, -1.475", \
          "-1.6, -1.75, -2.7");
        }
      }
    }
    pin (GATE_A) {
      direction : input;
      capacitance : 0.0104814;
      rise_capacitance : 0.0104972;
      fall_capacitance : 0.0104656;
      min_pulse_width_high : 0.55;
    }
    pin (GATE_B) {
      direction : input;
      capacitance : 0.011919;
      rise_capacitance : 0.011865;
      fall_capacitance : 0.011973;
      min_pulse_width_high : 0.55;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.869441, 1.12953, 1.58777, 2.85489, 4.1722", \
          "0.903278, 1.16337, 1.6216, 2.88872, 4.20604", \
          "1.01352, 1.27361, 1.73184, 2.99897, 4.31629", \
          "1.45621, 1.71636, 2.17459, 3.44166, 4.75899", \
          "2.01984, 2.28026, 2.73842, 4.00531, 5.32263");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.101929, 0.435983, 1.0776, 2.86684, 4.73077", \
          "0.101799, 0.435968, 1.0776, 2.86685, 4.73077", \
          "0.101992, 0.435969, 1.0776, 2.86684, 4.73077", \
          "0.101853, 0.435976, 1.0776, 2.86685, 4.73077", \
          "0.102167, 0.435994, 1.07758, 2.86684, 4.73077");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.939266, 1.17661, 1.57024, 2.65356, 3.77927", \
          "0.972727, 1.21009, 1.60366, 2.68698, 3.81273", \
          "1.07738, 1.3147, 1.70822, 2.79154, 3.91734", \
          "1.43347, 1.67081, 2.06421, 3.14743, 4.27333", \
          "1.81874, 2.0567, 2.45014, 3.53318, 4.65908");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.10367, 0.372586, 0.896293, 2.3686, 3.90296", \
          "0.10374, 0.372603, 0.896303, 2.36861, 3.90296", \
          "0.103716, 0.372604, 0.896302, 2.36861, 3.90296", \
          "0.103742, 0.372589, 0.896313, 2.36861, 3.90296", \
          "0.103882, 0.373208, 0.896579, 2.36861, 3.90297");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0548297, 0.0551686, 0.0553952, 0.0556172, 0.0556837", \
          "0.0541671, 0.0545022, 0.0547279, 0.0549512, 0.0550192", \
          "0.0551916, 0.0555248, 0.0557487, 0.0559743, 0.0560469", \
          "0.0702792, 0.0706101, 0.0708294, 0.0710516, 0.0711357", \
          "0.0969934, 0.0973268, 0.0975383, 0.0977468, 0.097835");
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0754357, 0.075888, 0.0761395, 0.0763693, 0.0764647", \
          "0.0749821, 0.0754145, 0.0756746, 0.0759006, 0.0759954", \
          "0.0759005, 0.0763249, 0.0765772, 0.0767954, 0.0768894", \
          "0.0851163, 0.0855318, 0.0857625, 0.0859499, 0.0860313", \
          "0.100736, 0.101154, 0.101366, 0.101529, 0.101596");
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
          "0.929438, 1.18945, 1.64654, 2.91063, 4.22771", \
          "0.958694, 1.21867, 1.67578, 2.93949, 4.25635", \
          "1.0765, 1.33651, 1.79381, 3.05698, 4.37312", \
          "1.57531, 1.83536, 2.29283, 3.55657, 4.87143", \
          "2.19109, 2.45088, 2.90823, 4.17288, 5.48814");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.101828, 0.435979, 1.0776, 2.86685, 4.73077", \
          "0.101995, 0.435977, 1.07761, 2.86685, 4.73077", \
          "0.101845, 0.43596, 1.07759, 2.86684, 4.73077", \
          "0.101808, 0.435969, 1.07759, 2.86684, 4.73077", \
          "0.102102, 0.435966, 1.07759, 2.86684, 4.73077");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.961359, 1.19917, 1.59459, 2.67929, 3.80449", \
          "0.991208, 1.22897, 1.62443, 2.70955, 3.83485", \
          "1.10796, 1.34558, 1.74087, 2.827, 3.95271", \
          "1.60367, 1.84112, 2.23571, 3.32256, 4.44986", \
          "2.239, 2.4765, 2.87074, 3.95666, 5.08454");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.103637, 0.372546, 0.896297, 2.36861, 3.90297", \
          "0.103684, 0.372563, 0.896293, 2.36861, 3.90297", \
          "0.10361, 0.372573, 0.896287, 2.36861, 3.90297", \
          "0.103707, 0.372578, 0.896305, 2.36861, 3.90297", \
          "0.103579, 0.372523, 0.896301, 2.36861, 3.90297");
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
          "0.929438, 1.18945, 1.64654, 2.91063, 4.22771", \
          "0.958694, 1.21867, 1.67578, 2.93949, 4.25635", \
          "1.0765, 1.33651, 1.79381, 3.05698, 4.37312", \
          "1.57531, 1.83536, 2.29283, 3.55657, 4.87143", \
          "2.19109, 2.45088, 2.90823, 4.17288, 5.48814");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.101828, 0.435979, 1.0776, 2.86685, 4.73077", \
          "0.101995, 0.435977, 1.07761, 2.86685, 4.73077", \
          "0.101845, 0.43596, 1.07759, 2.86684, 4.73077", \
          "0.101808, 0.435969, 1.07759, 2.86684, 4.73077", \
          "0.102102, 0.435966, 1.07759, 2.86684, 4.73077");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.961359, 1.19917, 1.59459, 2.67929, 3.80449", \
          "0.991208, 1.22897, 1.62443, 2.70955, 3.83485", \
          "1.10796, 1.34558, 1.74087, 2.827, 3.95271", \
          "1.60367, 1.84112, 2.23571, 3.32256, 4.44986", \
          "2.239, 2.4765, 2.87074, 3.95666, 5.08454");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.103637, 0.372546, 0.896297, 2.36861, 3.90297", \
          "0.103684, 0.372563, 0.896293, 2.36861, 3.90297", \
          "0.10361, 0.372573, 0.896287, 2.36861, 3.90297", \
          "0.103707, 0.372578, 0.896305, 2.36861, 3.90297", \
          "0.103579, 0.372523, 0.896301, 2.36861, 3.90297");
        }
      }
      internal_power () {
        related_pin : "GATE_A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0575169, 0.0578587, 0.0580212, 0.0580706, 0.0581247", \
          "0.0564321, 0.0567601, 0.0569221, 0.0569512, 0.056995", \
          "0.0576686, 0.057994, 0.0581618, 0.0581612, 0.0581696", \
          "0.0709556, 0.0712788, 0.0714492, 0.0714774, 0.0714237", \
          "0.0926627, 0.0929659, 0.0931256, 0.0932024, 0.0931741");
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.05833, 0.0588145, 0.0594327, 0.0601492, 0.060363", \
          "0.057214, 0.0576968, 0.058318, 0.0590607, 0.0592783", \
          "0.0582854, 0.0587542, 0.0593636, 0.0601699, 0.0604099", \
          "0.0704701, 0.0709203, 0.0714815, 0.0723317, 0.0726664", \
          "0.0921125, 0.092568, 0.0931028, 0.093887, 0.0942563");
        }
      }
      internal_power () {
        related_pin : "GATE_B";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0575169, 0.0578587, 0.0580212, 0.0580706, 0.0581247", \
          "0.0564321, 0.0567601, 0.0569221, 0.0569512, 0.056995", \
          "0.0576686, 0.057994, 0.0581618, 0.0581612, 0.0581696", \
          "0.0709556, 0.0712788, 0.0714492, 0.0714774, 0.0714237", \
          "0.0926627, 0.0929659, 0.0931256, 0.0932024, 0.0931741");
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.05833, 0.0588145, 0.0594327, 0.0601492, 0.060363", \
          "0.057214, 0.0576968, 0.058318, 0.0590607, 0.0592783", \
          "0.0582854, 0.0587542, 0.0593636, 0.0601699, 0.0604099", \
          "0.0704701, 0.0709203, 0.0714815, 0.0723317, 0.0726664", \
          "0.0921125, 0.092568, 0.0931028, 0.093887, 0.0942563");
        }
      }
    }
  }
  cell (ogslice_dice_srlatch_1) {
    area : 87.0912;
    cell_leakage_power : 894.449;
    leakage_power () {
      value : 692.774;
      when : "!SA&!SB&RESET_BA&RESET_BB&!Q";
    }
    leakage_power () {
      value : 1119.36;
      when : "!SA&!SB&RESET_BA&RESET_BB&Q";
    }
    leakage_power () {
      value : 1132.08;
      when : "SA&SB&RESET_BA&RESET_BB&Q";
    }
    leakage_power () {
      value : 681.873;
      when : "!SA&!SB&!RESET_BA&!RESET_BB&!Q";
    }
    leakage_power () {
      value : 846.157;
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
      capacitance : 0.0102685;
      rise_capacitance : 0.0101428;
      fall_capacitance : 0.0103941;
      min_pulse_width_high : 0.45;
    }
    pin (SB) {
      direction : input;
      capacitance : 0.0120125;
      rise_capacitance : 0.0120949;
      fall_capacitance : 0.01193;
      min_pulse_width_high : 0.45;
    }
    pin (RESET_BA) {
      direction : input;
      capacitance : 0.0119635;
      rise_capacitance : 0.0118917;
      fall_capacitance : 0.0120352;
      min_pulse_width_low : 0.475;
    }
    pin (RESET_BB) {
      direction : input;
      capacitance : 0.0133393;
      rise_capacitance : 0.0132678;
      fall_capacitance : 0.0134109;
      min_pulse_width_low : 0.475;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.3;
      timing () {
        related_pin : "SA";
        timing_sense : positive_unate;
        timing_type : preset;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "1.00121, 1.2843, 1.74123, 3.00551, 4.32158", \
          "1.03097, 1.31408, 1.771, 3.03527, 4.35135", \
          "1.15558, 1.43867, 1.89557, 3.15983, 4.47593", \
          "1.77916, 2.06224, 2.51911, 3.78337, 5.09949", \
          "2.65596, 2.93903, 3.3959, 4.66016, 5.9763");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0900298, 0.412099, 1.04897, 2.8378, 4.70169", \
          "0.0898569, 0.412125, 1.04898, 2.8378, 4.70169", \
          "0.0897943, 0.412122, 1.04898, 2.8378, 4.70169", \
          "0.0900428, 0.412109, 1.04897, 2.8378, 4.70169", \
          "0.0900425, 0.412107, 1.04897, 2.8378, 4.70169");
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
          "1.00121, 1.2843, 1.74123, 3.00551, 4.32158", \
          "1.03097, 1.31408, 1.771, 3.03527, 4.35135", \
          "1.15558, 1.43867, 1.89557, 3.15983, 4.47593", \
          "1.77916, 2.06224, 2.51911, 3.78337, 5.09949", \
          "2.65596, 2.93903, 3.3959, 4.66016, 5.9763");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0900298, 0.412099, 1.04897, 2.8378, 4.70169", \
          "0.0898569, 0.412125, 1.04898, 2.8378, 4.70169", \
          "0.0897943, 0.412122, 1.04898, 2.8378, 4.70169", \
          "0.0900428, 0.412109, 1.04897, 2.8378, 4.70169", \
          "0.0900425, 0.412107, 1.04897, 2.8378, 4.70169");
        }
      }
      internal_power () {
        related_pin : "SA";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0604361, 0.0607332, 0.060833, 0.0608734, 0.0608592", \
          "0.0593007, 0.0595945, 0.0596924, 0.059734, 0.0597226", \
          "0.0611072, 0.0613977, 0.0614914, 0.0615344, 0.0615299", \
          "0.0850925, 0.0853776, 0.0854651, 0.0855061, 0.0855145", \
          "0.12338, 0.123663, 0.123747, 0.123784, 0.123796");
        }
      }
      internal_power () {
        related_pin : "SB";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0604361, 0.0607332, 0.060833, 0.0608734, 0.0608592", \
          "0.0593007, 0.0595945, 0.0596924, 0.059734, 0.0597226", \
          "0.0611072, 0.0613977, 0.0614914, 0.0615344, 0.0615299", \
          "0.0850925, 0.0853776, 0.0854651, 0.0855061, 0.0855145", \
          "0.12338, 0.123663, 0.123747, 0.123784, 0.123796");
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
          "1.03603, 1.30884, 1.70413, 2.78543, 3.91052", \
          "1.07397, 1.34676, 1.74203, 2.82335, 3.94845", \
          "1.21251, 1.48529, 1.88055, 2.96191, 4.08701", \
          "1.86077, 2.13355, 2.5288, 3.6102, 4.73534", \
          "2.76986, 3.04264, 3.43789, 4.5193, 5.64446");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0984451, 0.364183, 0.877216, 2.34608, 3.88033", \
          "0.0985033, 0.364188, 0.877229, 2.34607, 3.88033", \
          "0.0983255, 0.3642, 0.877224, 2.34608, 3.88033", \
          "0.0983254, 0.3642, 0.877224, 2.34608, 3.88033", \
          "0.0984355, 0.364187, 0.877216, 2.34608, 3.88033");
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
          "1.03603, 1.30884, 1.70413, 2.78543, 3.91052", \
          "1.07397, 1.34676, 1.74203, 2.82335, 3.94845", \
          "1.21251, 1.48529, 1.88055, 2.96191, 4.08701", \
          "1.86077, 2.13355, 2.5288, 3.6102, 4.73534", \
          "2.76986, 3.04264, 3.43789, 4.5193, 5.64446");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0984451, 0.364183, 0.877216, 2.34608, 3.88033", \
          "0.0985033, 0.364188, 0.877229, 2.34607, 3.88033", \
          "0.0983255, 0.3642, 0.877224, 2.34608, 3.88033", \
          "0.0983254, 0.3642, 0.877224, 2.34608, 3.88033", \
          "0.0984355, 0.364187, 0.877216, 2.34608, 3.88033");
        }
      }
      internal_power () {
        related_pin : "RESET_BA";
        when : "!SA&!SB";
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0973261, 0.0976599, 0.0978055, 0.0979417, 0.09801", \
          "0.0971863, 0.0975059, 0.0976389, 0.0977602, 0.0978214", \
          "0.10116, 0.101468, 0.10159, 0.101698, 0.101753", \
          "0.131537, 0.131831, 0.131934, 0.132023, 0.132067", \
          "0.178859, 0.179145, 0.17924, 0.179314, 0.179353");
        }
      }
      internal_power () {
        related_pin : "RESET_BB";
        when : "!SA&!SB";
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0973261, 0.0976599, 0.0978055, 0.0979417, 0.09801", \
          "0.0971863, 0.0975059, 0.0976389, 0.0977602, 0.0978214", \
          "0.10116, 0.101468, 0.10159, 0.101698, 0.101753", \
          "0.131537, 0.131831, 0.131934, 0.132023, 0.132067", \
          "0.178859, 0.179145, 0.17924, 0.179314, 0.179353");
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
          "1.11128, 1.38405, 1.77932, 2.8607, 3.98586", \
          "1.14532, 1.41808, 1.81334, 2.89473, 4.01988", \
          "1.27942, 1.55217, 1.94743, 3.02882, 4.15397", \
          "1.91502, 2.18779, 2.58305, 3.66445, 4.78961", \
          "2.81674, 3.08951, 3.48475, 4.56616, 5.69133");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0984206, 0.364186, 0.877227, 2.34607, 3.88033", \
          "0.0984684, 0.36419, 0.877228, 2.34607, 3.88033", \
          "0.0984644, 0.36419, 0.877229, 2.34607, 3.88033", \
          "0.0985065, 0.364181, 0.877225, 2.34607, 3.88033", \
          "0.0983209, 0.364198, 0.877224, 2.34607, 3.88033");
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
          "1.11128, 1.38405, 1.77932, 2.8607, 3.98586", \
          "1.14532, 1.41808, 1.81334, 2.89473, 4.01988", \
          "1.27942, 1.55217, 1.94743, 3.02882, 4.15397", \
          "1.91502, 2.18779, 2.58305, 3.66445, 4.78961", \
          "2.81674, 3.08951, 3.48475, 4.56616, 5.69133");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0984206, 0.364186, 0.877227, 2.34607, 3.88033", \
          "0.0984684, 0.36419, 0.877228, 2.34607, 3.88033", \
          "0.0984644, 0.36419, 0.877229, 2.34607, 3.88033", \
          "0.0985065, 0.364181, 0.877225, 2.34607, 3.88033", \
          "0.0983209, 0.364198, 0.877224, 2.34607, 3.88033");
        }
      }
      internal_power () {
        related_pin : "RESET_BA";
        when : "SA&SB";
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.109308, 0.109693, 0.109877, 0.110063, 0.110161", \
          "0.108615, 0.108991, 0.109169, 0.109351, 0.109447", \
          "0.111933, 0.112293, 0.112458, 0.11263, 0.112723", \
          "0.140549, 0.140881, 0.141016, 0.141159, 0.14124", \
          "0.186864, 0.187179, 0.187296, 0.187414, 0.187485");
        }
      }
      internal_power () {
        related_pin : "RESET_BB";
        when : "SA&SB";
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.109308, 0.109693, 0.109877, 0.110063, 0.110161", \
          "0.108615, 0.108991, 0.109169, 0.109351, 0.109447", \
          "0.111933, 0.112293, 0.112458, 0.11263, 0.112723", \
          "0.140549, 0.140881, 0.141016, 0.141159, 0.14124", \
          "0.186864, 0.187179, 0.187296, 0.187414, 0.187485");
        }
      }
    }
  }
}
