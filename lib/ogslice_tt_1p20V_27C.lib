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
  cell (ogslice_dice_latch_1) {
    area : 83.4624;
    cell_leakage_power : 317.87;
    leakage_power () {
      value : 221.635;
      when : "!D&!GATE_A&!GATE_B&!Q";
    }
    leakage_power () {
      value : 269.032;
      when : "!D&!GATE_A&!GATE_B&Q";
    }
    leakage_power () {
      value : 325.558;
      when : "D&!GATE_A&!GATE_B&!Q";
    }
    leakage_power () {
      value : 248.337;
      when : "D&!GATE_A&!GATE_B&Q";
    }
    leakage_power () {
      value : 407.925;
      when : "!D&GATE_A&GATE_B&!Q";
    }
    leakage_power () {
      value : 434.732;
      when : "D&GATE_A&GATE_B&Q";
    }
    latch (IQ, IQN) {
      enable : "(GATE_A & GATE_B)";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0155438;
      rise_capacitance : 0.0155759;
      fall_capacitance : 0.0155118;
      timing () {
        related_pin : "GATE_A";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "0.55, 0.6875, 1.65", \
          "0.5875, 0.6875, 1.55", \
          "2.25, 2.35, 3.1");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "0.39375, 0.5125, 1.1", \
          "0.5875, 0.7, 1.275", \
          "2.3, 2.45, 3");
        }
      }
      timing () {
        related_pin : "GATE_B";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "0.55, 0.6875, 1.65", \
          "0.5875, 0.6875, 1.55", \
          "2.25, 2.35, 3.1");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "0.39375, 0.5125, 1.1", \
          "0.5875, 0.7, 1.275", \
          "2.3, 2.45, 3");
        }
      }
      timing () {
        related_pin : "GATE_A";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "-0.26875, -0.4125, -1.325", \
          "-0.3875, -0.525, -1.425", \
          "-1.375, -1.525, -2.55");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "-0.3125, -0.4375, -1", \
          "-0.425, -0.55, -1.125", \
          "-1.45, -1.575, -2.45");
        }
      }
      timing () {
        related_pin : "GATE_B";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "-0.26875, -0.4125, -1.325", \
          "-0.3875, -0.525, -1.425", \
          "-1.375, -1.525, -2.55");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "-0.3125, -0.4375, -1", \
          "-0.425, -0.55, -1.125", \
          "-1.45, -1.575, -2.45");
        }
      }
    }
    pin (GATE_A) {
      direction : input;
      capacitance : 0.0105915;
      rise_capacitance : 0.010606;
      fall_capacitance : 0.0105769;
      min_pulse_width_high : 0.3375;
    }
    pin (GATE_B) {
      direction : input;
      capacitance : 0.0119872;
      rise_capacitance : 0.0119305;
      fall_capacitance : 0.0120439;
      min_pulse_width_high : 0.3375;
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
          "0.524226, 0.688274, 0.977841, 1.77857, 2.61102", \
          "0.558429, 0.722478, 1.01204, 1.81277, 2.64522", \
          "0.662419, 0.826478, 1.11604, 1.91677, 2.74922", \
          "1.08263, 1.24682, 1.53632, 2.33692, 3.16938", \
          "1.60146, 1.7658, 2.05548, 2.85601, 3.68844");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0645023, 0.277813, 0.688314, 1.83305, 3.02557", \
          "0.0645388, 0.277811, 0.688322, 1.83305, 3.02557", \
          "0.0645404, 0.277811, 0.688322, 1.83305, 3.02557", \
          "0.0643099, 0.277815, 0.688308, 1.83305, 3.02557", \
          "0.0645564, 0.277982, 0.688568, 1.83309, 3.02556");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.572124, 0.713933, 0.945245, 1.58075, 2.24129", \
          "0.605287, 0.74725, 0.978398, 1.61388, 2.27441", \
          "0.696301, 0.838264, 1.06939, 1.70486, 2.36538", \
          "0.985361, 1.12761, 1.35866, 1.99403, 2.65454", \
          "1.26321, 1.4054, 1.63666, 2.27269, 2.93318");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0637763, 0.221386, 0.529338, 1.398, 2.30358", \
          "0.0637497, 0.221338, 0.529333, 1.398, 2.30358", \
          "0.0638054, 0.221382, 0.529311, 1.398, 2.30357", \
          "0.0639344, 0.221533, 0.529352, 1.398, 2.30358", \
          "0.063823, 0.221676, 0.53009, 1.39873, 2.30393");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.068561, 0.0689777, 0.0692568, 0.0695379, 0.0696466", \
          "0.0682216, 0.0686323, 0.0689097, 0.0691905, 0.0692991", \
          "0.0731436, 0.0735545, 0.0738306, 0.0741097, 0.0742184", \
          "0.114624, 0.115037, 0.115302, 0.115561, 0.115669", \
          "0.177424, 0.177844, 0.1781, 0.178338, 0.178441");
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.095439, 0.095984, 0.0962831, 0.0965339, 0.0966221", \
          "0.0953158, 0.0958594, 0.0961641, 0.0964009, 0.0964878", \
          "0.0980281, 0.098565, 0.0988617, 0.0990892, 0.0991712", \
          "0.120072, 0.120599, 0.120869, 0.121067, 0.121136", \
          "0.148991, 0.149518, 0.149767, 0.149945, 0.150007");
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
          "0.552641, 0.716646, 1.00532, 1.80337, 2.63539", \
          "0.585525, 0.749527, 1.03829, 1.83617, 2.66795", \
          "0.705319, 0.869324, 1.1583, 1.95624, 2.7874", \
          "1.18192, 1.34578, 1.63467, 2.43354, 3.26452", \
          "1.74054, 1.90409, 2.19262, 2.99224, 3.82378");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0645206, 0.277805, 0.688325, 1.83306, 3.02557", \
          "0.0645012, 0.277769, 0.688319, 1.83305, 3.02557", \
          "0.0644326, 0.277807, 0.688311, 1.83305, 3.02557", \
          "0.0645776, 0.277824, 0.688319, 1.83305, 3.02557", \
          "0.0644372, 0.276646, 0.687634, 1.83305, 3.02557");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.570142, 0.712467, 0.945173, 1.58185, 2.24197", \
          "0.603272, 0.745536, 0.978189, 1.61522, 2.27544", \
          "0.721154, 0.863308, 1.09564, 1.73329, 2.39391", \
          "1.20442, 1.34658, 1.57839, 2.21581, 2.87743", \
          "1.7783, 1.92041, 2.15215, 2.78872, 3.4503");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0636923, 0.221309, 0.529324, 1.398, 2.30358", \
          "0.0637054, 0.221325, 0.529319, 1.398, 2.30358", \
          "0.0637302, 0.22136, 0.529328, 1.398, 2.30357", \
          "0.0637795, 0.221345, 0.529314, 1.398, 2.30358", \
          "0.0639144, 0.222047, 0.529786, 1.398, 2.30357");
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
          "0.552641, 0.716646, 1.00532, 1.80337, 2.63539", \
          "0.585525, 0.749527, 1.03829, 1.83617, 2.66795", \
          "0.705319, 0.869324, 1.1583, 1.95624, 2.7874", \
          "1.18192, 1.34578, 1.63467, 2.43354, 3.26452", \
          "1.74054, 1.90409, 2.19262, 2.99224, 3.82378");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0645206, 0.277805, 0.688325, 1.83306, 3.02557", \
          "0.0645012, 0.277769, 0.688319, 1.83305, 3.02557", \
          "0.0644326, 0.277807, 0.688311, 1.83305, 3.02557", \
          "0.0645776, 0.277824, 0.688319, 1.83305, 3.02557", \
          "0.0644372, 0.276646, 0.687634, 1.83305, 3.02557");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.570142, 0.712467, 0.945173, 1.58185, 2.24197", \
          "0.603272, 0.745536, 0.978189, 1.61522, 2.27544", \
          "0.721154, 0.863308, 1.09564, 1.73329, 2.39391", \
          "1.20442, 1.34658, 1.57839, 2.21581, 2.87743", \
          "1.7783, 1.92041, 2.15215, 2.78872, 3.4503");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0636923, 0.221309, 0.529324, 1.398, 2.30358", \
          "0.0637054, 0.221325, 0.529319, 1.398, 2.30358", \
          "0.0637302, 0.22136, 0.529328, 1.398, 2.30357", \
          "0.0637795, 0.221345, 0.529314, 1.398, 2.30358", \
          "0.0639144, 0.222047, 0.529786, 1.398, 2.30357");
        }
      }
      internal_power () {
        related_pin : "GATE_A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0706512, 0.0710722, 0.0712565, 0.0712382, 0.071301", \
          "0.0698823, 0.0702838, 0.0704747, 0.0704362, 0.0704701", \
          "0.0748147, 0.0752201, 0.0754282, 0.0753907, 0.0753556", \
          "0.111558, 0.111938, 0.112131, 0.112192, 0.112133", \
          "0.162941, 0.163339, 0.163556, 0.16369, 0.16369");
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0718061, 0.0723959, 0.0730704, 0.073951, 0.0742178", \
          "0.0709714, 0.0715572, 0.0722247, 0.0731538, 0.0734348", \
          "0.0752623, 0.0758277, 0.0764526, 0.0774686, 0.0778064", \
          "0.110878, 0.111442, 0.111992, 0.112974, 0.113451", \
          "0.162647, 0.16316, 0.163641, 0.164506, 0.164978");
        }
      }
      internal_power () {
        related_pin : "GATE_B";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0706512, 0.0710722, 0.0712565, 0.0712382, 0.071301", \
          "0.0698823, 0.0702838, 0.0704747, 0.0704362, 0.0704701", \
          "0.0748147, 0.0752201, 0.0754282, 0.0753907, 0.0753556", \
          "0.111558, 0.111938, 0.112131, 0.112192, 0.112133", \
          "0.162941, 0.163339, 0.163556, 0.16369, 0.16369");
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0718061, 0.0723959, 0.0730704, 0.073951, 0.0742178", \
          "0.0709714, 0.0715572, 0.0722247, 0.0731538, 0.0734348", \
          "0.0752623, 0.0758277, 0.0764526, 0.0774686, 0.0778064", \
          "0.110878, 0.111442, 0.111992, 0.112974, 0.113451", \
          "0.162647, 0.16316, 0.163641, 0.164506, 0.164978");
        }
      }
    }
  }
  cell (ogslice_dice_srlatch_1) {
    area : 87.0912;
    cell_leakage_power : 229.848;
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
      value : 249.212;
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
      capacitance : 0.00953625;
      rise_capacitance : 0.00866807;
      fall_capacitance : 0.0104044;
      min_pulse_width_high : 0.23125;
    }
    pin (SB) {
      direction : input;
      capacitance : 0.0117934;
      rise_capacitance : 0.0115233;
      fall_capacitance : 0.0120635;
      min_pulse_width_high : 0.23125;
    }
    pin (RESET_BA) {
      direction : input;
      capacitance : 0.0113324;
      rise_capacitance : 0.0117342;
      fall_capacitance : 0.0109305;
      min_pulse_width_low : 0.3125;
    }
    pin (RESET_BB) {
      direction : input;
      capacitance : 0.0124186;
      rise_capacitance : 0.0131109;
      fall_capacitance : 0.0117262;
      min_pulse_width_low : 0.3125;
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
          "0.554376, 0.732304, 1.02101, 1.81993, 2.65158", \
          "0.588255, 0.766155, 1.05486, 1.85378, 2.68543", \
          "0.723906, 0.901824, 1.1905, 1.98941, 2.82109", \
          "1.34073, 1.51863, 1.80731, 2.60622, 3.43791", \
          "2.1308, 2.30872, 2.59739, 3.3963, 4.228");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0561149, 0.262261, 0.66991, 1.81442, 3.00694", \
          "0.0559855, 0.262278, 0.66992, 1.81442, 3.00694", \
          "0.0561731, 0.262252, 0.669915, 1.81441, 3.00694", \
          "0.0560236, 0.262273, 0.669917, 1.81442, 3.00694", \
          "0.0561827, 0.262222, 0.669927, 1.81441, 3.00693");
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
          "0.554376, 0.732304, 1.02101, 1.81993, 2.65158", \
          "0.588255, 0.766155, 1.05486, 1.85378, 2.68543", \
          "0.723906, 0.901824, 1.1905, 1.98941, 2.82109", \
          "1.34073, 1.51863, 1.80731, 2.60622, 3.43791", \
          "2.1308, 2.30872, 2.59739, 3.3963, 4.228");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0561149, 0.262261, 0.66991, 1.81442, 3.00694", \
          "0.0559855, 0.262278, 0.66992, 1.81442, 3.00694", \
          "0.0561731, 0.262252, 0.669915, 1.81441, 3.00694", \
          "0.0560236, 0.262273, 0.669917, 1.81442, 3.00694", \
          "0.0561827, 0.262222, 0.669927, 1.81441, 3.00693");
        }
      }
      internal_power () {
        related_pin : "SA";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0649576, 0.0653164, 0.065441, 0.0655002, 0.0655135", \
          "0.0641452, 0.0644998, 0.0646216, 0.0646801, 0.0646943", \
          "0.0725541, 0.0729054, 0.0730227, 0.0730785, 0.073094", \
          "0.128304, 0.128651, 0.128762, 0.128812, 0.128827", \
          "0.199545, 0.19989, 0.199999, 0.200046, 0.20006");
        }
      }
      internal_power () {
        related_pin : "SB";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0649576, 0.0653164, 0.065441, 0.0655002, 0.0655135", \
          "0.0641452, 0.0644998, 0.0646216, 0.0646801, 0.0646943", \
          "0.0725541, 0.0729054, 0.0730227, 0.0730785, 0.073094", \
          "0.128304, 0.128651, 0.128762, 0.128812, 0.128827", \
          "0.199545, 0.19989, 0.199999, 0.200046, 0.20006");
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
          "0.645519, 0.810652, 1.04388, 1.67842, 2.3385", \
          "0.686926, 0.852017, 1.08523, 1.71979, 2.37987", \
          "0.835895, 1.00101, 1.23423, 1.8688, 2.52889", \
          "1.50853, 1.67361, 1.90681, 2.54141, 3.20153", \
          "2.42553, 2.5906, 2.8238, 3.45841, 4.11854");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0609073, 0.218358, 0.519145, 1.38484, 2.29031", \
          "0.0605833, 0.218289, 0.519142, 1.38485, 2.2903", \
          "0.060944, 0.218353, 0.519138, 1.38484, 2.2903", \
          "0.0606369, 0.218274, 0.51914, 1.38485, 2.2903", \
          "0.0606379, 0.218274, 0.51914, 1.38485, 2.2903");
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
          "0.645519, 0.810652, 1.04388, 1.67842, 2.3385", \
          "0.686926, 0.852017, 1.08523, 1.71979, 2.37987", \
          "0.835895, 1.00101, 1.23423, 1.8688, 2.52889", \
          "1.50853, 1.67361, 1.90681, 2.54141, 3.20153", \
          "2.42553, 2.5906, 2.8238, 3.45841, 4.11854");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0609073, 0.218358, 0.519145, 1.38484, 2.29031", \
          "0.0605833, 0.218289, 0.519142, 1.38485, 2.2903", \
          "0.060944, 0.218353, 0.519138, 1.38484, 2.2903", \
          "0.0606369, 0.218274, 0.51914, 1.38485, 2.2903", \
          "0.0606379, 0.218274, 0.51914, 1.38485, 2.2903");
        }
      }
      internal_power () {
        related_pin : "RESET_BA";
        when : "!SA&!SB";
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.124232, 0.124614, 0.124765, 0.124896, 0.124959", \
          "0.125579, 0.125948, 0.126087, 0.126204, 0.126259", \
          "0.138187, 0.138547, 0.138676, 0.138784, 0.138834", \
          "0.211587, 0.211934, 0.212048, 0.21214, 0.212184", \
          "0.315833, 0.316174, 0.316281, 0.31636, 0.316399");
        }
      }
      internal_power () {
        related_pin : "RESET_BB";
        when : "!SA&!SB";
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.124232, 0.124614, 0.124765, 0.124896, 0.124959", \
          "0.125579, 0.125948, 0.126087, 0.126204, 0.126259", \
          "0.138187, 0.138547, 0.138676, 0.138784, 0.138834", \
          "0.211587, 0.211934, 0.212048, 0.21214, 0.212184", \
          "0.315833, 0.316174, 0.316281, 0.31636, 0.316399");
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
          "0.69896, 0.864064, 1.09729, 1.73186, 2.39198", \
          "0.737159, 0.902244, 1.13546, 1.77005, 2.43016", \
          "0.881381, 1.04647, 1.27967, 1.91427, 2.57439", \
          "1.5436, 1.70871, 1.94192, 2.57652, 3.23664", \
          "2.4601, 2.6252, 2.85842, 3.49301, 4.15314");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0608831, 0.21831, 0.519116, 1.38484, 2.2903", \
          "0.0605622, 0.218297, 0.519142, 1.38485, 2.2903", \
          "0.0605707, 0.218305, 0.519144, 1.38485, 2.2903", \
          "0.060942, 0.218355, 0.519139, 1.38484, 2.2903", \
          "0.0609312, 0.218359, 0.519142, 1.38484, 2.2903");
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
          "0.69896, 0.864064, 1.09729, 1.73186, 2.39198", \
          "0.737159, 0.902244, 1.13546, 1.77005, 2.43016", \
          "0.881381, 1.04647, 1.27967, 1.91427, 2.57439", \
          "1.5436, 1.70871, 1.94192, 2.57652, 3.23664", \
          "2.4601, 2.6252, 2.85842, 3.49301, 4.15314");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0608831, 0.21831, 0.519116, 1.38484, 2.2903", \
          "0.0605622, 0.218297, 0.519142, 1.38485, 2.2903", \
          "0.0605707, 0.218305, 0.519144, 1.38485, 2.2903", \
          "0.060942, 0.218355, 0.519139, 1.38484, 2.2903", \
          "0.0609312, 0.218359, 0.519142, 1.38484, 2.2903");
        }
      }
      internal_power () {
        related_pin : "RESET_BA";
        when : "SA&SB";
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.140963, 0.141388, 0.14158, 0.14176, 0.141853", \
          "0.141404, 0.141821, 0.142007, 0.142183, 0.142275", \
          "0.152601, 0.153005, 0.15318, 0.153348, 0.153436", \
          "0.223081, 0.223459, 0.223608, 0.22375, 0.223828", \
          "0.327172, 0.327536, 0.327667, 0.327787, 0.327856");
        }
      }
      internal_power () {
        related_pin : "RESET_BB";
        when : "SA&SB";
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.140963, 0.141388, 0.14158, 0.14176, 0.141853", \
          "0.141404, 0.141821, 0.142007, 0.142183, 0.142275", \
          "0.152601, 0.153005, 0.15318, 0.153348, 0.153436", \
          "0.223081, 0.223459, 0.223608, 0.22375, 0.223828", \
          "0.327172, 0.327536, 0.327667, 0.327787, 0.327856");
        }
      }
    }
  }
}
