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
  lu_table_template (pulse_3) {
    variable_1 : constrained_pin_transition;
    index_1 ("0.0186, 0.3294, 2.5074");
  }
  power_lut_template (passive_5) {
    variable_1 : input_transition_time;
    index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
  }
  cell (ogslice_dice_latch_1) {
    area : 127.008;
    cell_leakage_power : 1831;
    leakage_power () {
      value : 1132.06;
      when : "!D&!GATE_A&!GATE_B&!Q";
    }
    leakage_power () {
      value : 1471.63;
      when : "!D&!GATE_A&!GATE_B&Q";
    }
    leakage_power () {
      value : 1805.88;
      when : "D&!GATE_A&!GATE_B&!Q";
    }
    leakage_power () {
      value : 1346.65;
      when : "D&!GATE_A&!GATE_B&Q";
    }
    leakage_power () {
      value : 2506.26;
      when : "!D&GATE_A&GATE_B&!Q";
    }
    leakage_power () {
      value : 2723.49;
      when : "D&GATE_A&GATE_B&Q";
    }
    latch (IQ, IQN) {
      enable : "(GATE_A & GATE_B)";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0161227;
      rise_capacitance : 0.0161683;
      fall_capacitance : 0.0160771;
      timing () {
        related_pin : "GATE_A";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "0.43125, 0.57111, 1.26535", \
          "0.57111, 0.713888, 1.32654", \
          "2.20461, 2.3679, 2.85338");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "0.43125, 0.57111, 1.22451", \
          "0.61773, 0.772746, 1.41927", \
          "2.3329, 2.42268, 3.0813");
        }
      }
      timing () {
        related_pin : "GATE_B";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "0.43125, 0.57111, 1.26535", \
          "0.57111, 0.713888, 1.32654", \
          "2.20461, 2.3679, 2.85338");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "0.43125, 0.57111, 1.22451", \
          "0.61773, 0.772746, 1.41927", \
          "2.3329, 2.42268, 3.0813");
        }
      }
      timing () {
        related_pin : "GATE_A";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "-0.278125, -0.417985, -1.11222", \
          "-0.35971, -0.505398, -1.15593", \
          "-0.84976, -0.943024, -1.61108");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "-0.30625, -0.44611, -1.09951", \
          "-0.37618, -0.527695, -1.18114", \
          "-0.743718, -0.921569, -1.79719");
        }
      }
      timing () {
        related_pin : "GATE_B";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "-0.278125, -0.417985, -1.11222", \
          "-0.35971, -0.505398, -1.15593", \
          "-0.84976, -0.943024, -1.61108");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "-0.30625, -0.44611, -1.09951", \
          "-0.37618, -0.527695, -1.18114", \
          "-0.743718, -0.921569, -1.79719");
        }
      }
      internal_power () {
        when : "!GATE_A&!GATE_B&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00767705, 0.00721162, 0.00680102, 0.00705119, 0.00794308");
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.011483, 0.0109803, 0.0106165, 0.0108967, 0.0117539");
        }
      }
      internal_power () {
        when : "!GATE_A&!GATE_B&Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00874375, 0.00821166, 0.00779498, 0.00806244, 0.00896407");
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0101055, 0.00963018, 0.009266, 0.00953544, 0.0103873");
        }
      }
    }
    pin (GATE_A) {
      direction : input;
      clock : true;
      capacitance : 0.016284;
      rise_capacitance : 0.0162945;
      fall_capacitance : 0.0162735;
      timing () {
        related_pin : "GATE_A";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ("0.375, 0.617067, 2.08343");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00771664, 0.00738563, 0.00719375, 0.00727484, 0.0076028");
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00195726, 0.00171834, 0.00148883, 0.00150105, 0.00185396");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00765777, 0.00732253, 0.00712717, 0.00720879, 0.00753913");
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00205456, 0.00182086, 0.00160385, 0.00163816, 0.00200834");
        }
      }
    }
    pin (GATE_B) {
      direction : input;
      clock : true;
      capacitance : 0.0173086;
      rise_capacitance : 0.0172204;
      fall_capacitance : 0.0173969;
      timing () {
        related_pin : "GATE_B";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ("0.375, 0.617067, 2.08343");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00771664, 0.00738563, 0.00719375, 0.00727484, 0.0076028");
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00195726, 0.00171834, 0.00148883, 0.00150105, 0.00185396");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00765777, 0.00732253, 0.00712717, 0.00720879, 0.00753913");
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00205456, 0.00182086, 0.00160385, 0.00163816, 0.00200834");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.15679;
      timing () {
        related_pin : "D";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.661132, 0.916217, 1.36998, 2.63354, 3.94967", \
          "0.694365, 0.94945, 1.40323, 2.66677, 3.98292", \
          "0.803557, 1.05858, 1.51234, 2.77601, 4.09217", \
          "1.16434, 1.41971, 1.87338, 3.13695, 4.45316", \
          "1.5022, 1.75869, 2.21271, 3.47601, 4.79222");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.101552, 0.43455, 1.07611, 2.86524, 4.72918", \
          "0.101586, 0.43455, 1.07612, 2.86524, 4.72918", \
          "0.101604, 0.434546, 1.07612, 2.86524, 4.72919", \
          "0.101629, 0.434543, 1.07608, 2.86524, 4.72918", \
          "0.101954, 0.434563, 1.07632, 2.86524, 4.72918");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.72091, 0.953128, 1.34296, 2.42395, 3.54907", \
          "0.754115, 0.986277, 1.37615, 2.45718, 3.58226", \
          "0.861119, 1.09316, 1.48297, 2.56395, 3.68911", \
          "1.20527, 1.43731, 1.82689, 2.90788, 4.03329", \
          "1.50513, 1.73805, 2.1279, 3.20897, 4.33431");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.10383, 0.372061, 0.895113, 2.36734, 3.90166", \
          "0.103902, 0.372066, 0.895162, 2.36732, 3.90166", \
          "0.103638, 0.37204, 0.895161, 2.36734, 3.90166", \
          "0.103902, 0.371965, 0.895114, 2.36733, 3.90166", \
          "0.104233, 0.372359, 0.895744, 2.36738, 3.90166");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0563534, 0.0564511, 0.0564592, 0.0565264, 0.0565723", \
          "0.0563421, 0.0564342, 0.0564432, 0.0565197, 0.0565593", \
          "0.0583935, 0.058469, 0.0584749, 0.0585463, 0.0585881", \
          "0.0676631, 0.067745, 0.0677338, 0.0677918, 0.0678383", \
          "0.0785372, 0.0786689, 0.0786477, 0.0786758, 0.0787197");
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0560878, 0.0561858, 0.056237, 0.0563582, 0.0564263", \
          "0.055959, 0.0560431, 0.0560851, 0.0562006, 0.0562642", \
          "0.0584014, 0.0584528, 0.0584821, 0.0585839, 0.0586494", \
          "0.0671286, 0.0671725, 0.0671549, 0.0672092, 0.0672596", \
          "0.0753804, 0.0754338, 0.0753844, 0.0754333, 0.0754572");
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
          "0.728239, 0.983428, 1.43599, 2.69918, 4.01573", \
          "0.758866, 1.01404, 1.46652, 2.72942, 4.04601", \
          "0.8732, 1.12835, 1.58071, 2.84292, 4.1593", \
          "1.33395, 1.58928, 2.04189, 3.3034, 4.61895", \
          "1.81827, 2.07446, 2.52737, 3.78851, 5.10365");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.101163, 0.434542, 1.07608, 2.86523, 4.72918", \
          "0.101177, 0.434532, 1.07611, 2.86525, 4.72919", \
          "0.101173, 0.434539, 1.07612, 2.86522, 4.72919", \
          "0.101434, 0.434531, 1.07612, 2.86523, 4.72917", \
          "0.101433, 0.434242, 1.07603, 2.8652, 4.72917");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.72758, 0.959438, 1.34923, 2.42999, 3.55492", \
          "0.757722, 0.989436, 1.37903, 2.45975, 3.58482", \
          "0.872153, 1.1038, 1.49286, 2.57341, 3.69869", \
          "1.35249, 1.58351, 1.97244, 3.05231, 4.17743", \
          "1.86242, 2.0932, 2.48186, 3.56163, 4.68645");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.104282, 0.372016, 0.895041, 2.36727, 3.90162", \
          "0.104207, 0.37202, 0.895062, 2.36726, 3.90162", \
          "0.104299, 0.372033, 0.895092, 2.36726, 3.90163", \
          "0.104076, 0.372001, 0.895103, 2.3673, 3.90165", \
          "0.104113, 0.372262, 0.89518, 2.36732, 3.90165");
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
          "0.728239, 0.983428, 1.43599, 2.69918, 4.01573", \
          "0.758866, 1.01404, 1.46652, 2.72942, 4.04601", \
          "0.8732, 1.12835, 1.58071, 2.84292, 4.1593", \
          "1.33395, 1.58928, 2.04189, 3.3034, 4.61895", \
          "1.81827, 2.07446, 2.52737, 3.78851, 5.10365");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.101163, 0.434542, 1.07608, 2.86523, 4.72918", \
          "0.101177, 0.434532, 1.07611, 2.86525, 4.72919", \
          "0.101173, 0.434539, 1.07612, 2.86522, 4.72919", \
          "0.101434, 0.434531, 1.07612, 2.86523, 4.72917", \
          "0.101433, 0.434242, 1.07603, 2.8652, 4.72917");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.72758, 0.959438, 1.34923, 2.42999, 3.55492", \
          "0.757722, 0.989436, 1.37903, 2.45975, 3.58482", \
          "0.872153, 1.1038, 1.49286, 2.57341, 3.69869", \
          "1.35249, 1.58351, 1.97244, 3.05231, 4.17743", \
          "1.86242, 2.0932, 2.48186, 3.56163, 4.68645");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.104282, 0.372016, 0.895041, 2.36727, 3.90162", \
          "0.104207, 0.37202, 0.895062, 2.36726, 3.90162", \
          "0.104299, 0.372033, 0.895092, 2.36726, 3.90163", \
          "0.104076, 0.372001, 0.895103, 2.3673, 3.90165", \
          "0.104113, 0.372262, 0.89518, 2.36732, 3.90165");
        }
      }
      internal_power () {
        related_pin : "GATE_A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0602968, 0.0603527, 0.0602315, 0.0602143, 0.0602532", \
          "0.0600294, 0.0600781, 0.0599442, 0.059917, 0.059956", \
          "0.0615677, 0.0616076, 0.0614636, 0.06139, 0.0614149", \
          "0.0726876, 0.0727272, 0.072583, 0.0724546, 0.072437", \
          "0.0852486, 0.085341, 0.0852125, 0.085051, 0.0850044");
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0570558, 0.057051, 0.0570653, 0.0571666, 0.0572077", \
          "0.0563803, 0.0563719, 0.0563716, 0.0564626, 0.0565209", \
          "0.0578532, 0.0578307, 0.0577938, 0.0578642, 0.0579298", \
          "0.0698306, 0.0697473, 0.0696803, 0.0696818, 0.0697387", \
          "0.0830716, 0.0829677, 0.0828746, 0.0828668, 0.0828883");
        }
      }
      internal_power () {
        related_pin : "GATE_B";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0602968, 0.0603527, 0.0602315, 0.0602143, 0.0602532", \
          "0.0600294, 0.0600781, 0.0599442, 0.059917, 0.059956", \
          "0.0615677, 0.0616076, 0.0614636, 0.06139, 0.0614149", \
          "0.0726876, 0.0727272, 0.072583, 0.0724546, 0.072437", \
          "0.0852486, 0.085341, 0.0852125, 0.085051, 0.0850044");
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0570558, 0.057051, 0.0570653, 0.0571666, 0.0572077", \
          "0.0563803, 0.0563719, 0.0563716, 0.0564626, 0.0565209", \
          "0.0578532, 0.0578307, 0.0577938, 0.0578642, 0.0579298", \
          "0.0698306, 0.0697473, 0.0696803, 0.0696818, 0.0697387", \
          "0.0830716, 0.0829677, 0.0828746, 0.0828668, 0.0828883");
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
      capacitance : 0.0102194;
      rise_capacitance : 0.0102243;
      fall_capacitance : 0.0102145;
      timing () {
        related_pin : "SA";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ("0.45, 0.82296, 3.78022");
        }
      }
      internal_power () {
        when : "!RESET_BA&!RESET_BB&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00030048, 0.000296325, 0.000305876, 0.000335495, 0.00036146");
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("3.28759e-05, 4.41363e-05, 4.93537e-05, 6.2954e-05, 7.23957e-05");
        }
      }
      internal_power () {
        when : "RESET_BA&RESET_BB&Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00312267, 0.0031387, 0.00315107, 0.00316829, 0.00317871");
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("-0.00310021, -0.00310515, -0.00310695, -0.00309939, -0.00309142");
        }
      }
    }
    pin (SB) {
      direction : input;
      capacitance : 0.011931;
      rise_capacitance : 0.0120046;
      fall_capacitance : 0.0118573;
      timing () {
        related_pin : "SB";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ("0.45, 0.82296, 3.78022");
        }
      }
      internal_power () {
        when : "!RESET_BA&!RESET_BB&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00030048, 0.000296325, 0.000305876, 0.000335495, 0.00036146");
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("3.28759e-05, 4.41363e-05, 4.93537e-05, 6.2954e-05, 7.23957e-05");
        }
      }
      internal_power () {
        when : "RESET_BA&RESET_BB&Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00312267, 0.0031387, 0.00315107, 0.00316829, 0.00317871");
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("-0.00310021, -0.00310515, -0.00310695, -0.00309939, -0.00309142");
        }
      }
    }
    pin (RESET_BA) {
      direction : input;
      capacitance : 0.0117902;
      rise_capacitance : 0.0117935;
      fall_capacitance : 0.0117869;
      timing () {
        related_pin : "SA";
        timing_type : recovery_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "0.50625, 0.632812, 1.76475", \
          "0.70875, 0.838476, 2.00118", \
          "2.45451, 2.53046, 3.69639");
        }
      }
      timing () {
        related_pin : "SB";
        timing_type : recovery_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "0.50625, 0.632812, 1.76475", \
          "0.70875, 0.838476, 2.00118", \
          "2.45451, 2.53046, 3.69639");
        }
      }
      timing () {
        related_pin : "SA";
        timing_type : removal_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "-0.4625, -0.55574, -1.69919", \
          "-0.62567, -0.738382, -1.85874", \
          "-2.09582, -2.2204, -3.36183");
        }
      }
      timing () {
        related_pin : "SB";
        timing_type : removal_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "-0.4625, -0.55574, -1.69919", \
          "-0.62567, -0.738382, -1.85874", \
          "-2.09582, -2.2204, -3.36183");
        }
      }
      timing () {
        related_pin : "RESET_BA";
        timing_type : min_pulse_width;
        fall_constraint (pulse_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ("0.4625, 0.83546, 3.96642");
        }
      }
      internal_power () {
        when : "!SA&!SB&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("-0.00198597, -0.00198418, -0.00198448, -0.00197185, -0.00195833");
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00200818, 0.00200011, 0.00200437, 0.00201167, 0.00201625");
        }
      }
    }
    pin (RESET_BB) {
      direction : input;
      capacitance : 0.0131386;
      rise_capacitance : 0.01313;
      fall_capacitance : 0.0131472;
      timing () {
        related_pin : "SA";
        timing_type : recovery_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "0.50625, 0.632812, 1.76475", \
          "0.70875, 0.838476, 2.00118", \
          "2.45451, 2.53046, 3.69639");
        }
      }
      timing () {
        related_pin : "SB";
        timing_type : recovery_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "0.50625, 0.632812, 1.76475", \
          "0.70875, 0.838476, 2.00118", \
          "2.45451, 2.53046, 3.69639");
        }
      }
      timing () {
        related_pin : "SA";
        timing_type : removal_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "-0.4625, -0.55574, -1.69919", \
          "-0.62567, -0.738382, -1.85874", \
          "-2.09582, -2.2204, -3.36183");
        }
      }
      timing () {
        related_pin : "SB";
        timing_type : removal_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "-0.4625, -0.55574, -1.69919", \
          "-0.62567, -0.738382, -1.85874", \
          "-2.09582, -2.2204, -3.36183");
        }
      }
      timing () {
        related_pin : "RESET_BB";
        timing_type : min_pulse_width;
        fall_constraint (pulse_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ("0.4625, 0.83546, 3.96642");
        }
      }
      internal_power () {
        when : "!SA&!SB&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("-0.00198597, -0.00198418, -0.00198448, -0.00197185, -0.00195833");
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00200818, 0.00200011, 0.00200437, 0.00201167, 0.00201625");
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
          "0.999675, 1.28285, 1.73968, 3.00389, 4.31993", \
          "1.02912, 1.31229, 1.76909, 3.0333, 4.34935", \
          "1.15423, 1.43744, 1.8942, 3.15839, 4.47447", \
          "1.77857, 2.06174, 2.5185, 3.78268, 5.09878", \
          "2.6554, 2.93856, 3.39526, 4.65948, 5.9756");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0906799, 0.412384, 1.04905, 2.83784, 4.70172", \
          "0.090789, 0.412336, 1.04905, 2.83784, 4.70172", \
          "0.0906172, 0.412338, 1.04903, 2.83784, 4.70172", \
          "0.0910027, 0.412339, 1.04904, 2.83784, 4.70172", \
          "0.0908181, 0.412339, 1.04906, 2.83783, 4.70172");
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
          "0.999675, 1.28285, 1.73968, 3.00389, 4.31993", \
          "1.02912, 1.31229, 1.76909, 3.0333, 4.34935", \
          "1.15423, 1.43744, 1.8942, 3.15839, 4.47447", \
          "1.77857, 2.06174, 2.5185, 3.78268, 5.09878", \
          "2.6554, 2.93856, 3.39526, 4.65948, 5.9756");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0906799, 0.412384, 1.04905, 2.83784, 4.70172", \
          "0.090789, 0.412336, 1.04905, 2.83784, 4.70172", \
          "0.0906172, 0.412338, 1.04903, 2.83784, 4.70172", \
          "0.0910027, 0.412339, 1.04904, 2.83784, 4.70172", \
          "0.0908181, 0.412339, 1.04906, 2.83783, 4.70172");
        }
      }
      internal_power () {
        related_pin : "SA";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0677878, 0.0681029, 0.0682116, 0.0682924, 0.0683125", \
          "0.0667602, 0.0670681, 0.0671774, 0.0672572, 0.0672784", \
          "0.0686476, 0.0689494, 0.0690532, 0.0691297, 0.0691536", \
          "0.0927051, 0.0929951, 0.0930873, 0.093153, 0.0931801", \
          "0.130989, 0.131274, 0.131364, 0.131417, 0.131443");
        }
      }
      internal_power () {
        related_pin : "SB";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0677878, 0.0681029, 0.0682116, 0.0682924, 0.0683125", \
          "0.0667602, 0.0670681, 0.0671774, 0.0672572, 0.0672784", \
          "0.0686476, 0.0689494, 0.0690532, 0.0691297, 0.0691536", \
          "0.0927051, 0.0929951, 0.0930873, 0.093153, 0.0931801", \
          "0.130989, 0.131274, 0.131364, 0.131417, 0.131443");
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
          "1.03136, 1.30472, 1.70032, 2.78227, 3.90773", \
          "1.06915, 1.3423, 1.73777, 2.81959, 3.94497", \
          "1.20889, 1.48199, 1.87731, 2.95892, 4.08412", \
          "1.85838, 2.13132, 2.52653, 3.60812, 4.7334", \
          "2.76775, 3.04082, 3.43605, 4.51754, 5.64285");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0994543, 0.364641, 0.877241, 2.34612, 3.88035", \
          "0.0998758, 0.364636, 0.877287, 2.34612, 3.88036", \
          "0.0996474, 0.364612, 0.877233, 2.34612, 3.88035", \
          "0.0999723, 0.364497, 0.877251, 2.34612, 3.88035", \
          "0.0994383, 0.364502, 0.877249, 2.34612, 3.88036");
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
          "1.03136, 1.30472, 1.70032, 2.78227, 3.90773", \
          "1.06915, 1.3423, 1.73777, 2.81959, 3.94497", \
          "1.20889, 1.48199, 1.87731, 2.95892, 4.08412", \
          "1.85838, 2.13132, 2.52653, 3.60812, 4.7334", \
          "2.76775, 3.04082, 3.43605, 4.51754, 5.64285");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0994543, 0.364641, 0.877241, 2.34612, 3.88035", \
          "0.0998758, 0.364636, 0.877287, 2.34612, 3.88036", \
          "0.0996474, 0.364612, 0.877233, 2.34612, 3.88035", \
          "0.0999723, 0.364497, 0.877251, 2.34612, 3.88035", \
          "0.0994383, 0.364502, 0.877249, 2.34612, 3.88036");
        }
      }
      internal_power () {
        related_pin : "RESET_BA";
        when : "!SA&!SB";
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0764642, 0.0767993, 0.0769411, 0.0770713, 0.0771321", \
          "0.076322, 0.0766342, 0.0767478, 0.0768362, 0.0768787", \
          "0.0804708, 0.0807599, 0.0808465, 0.0808944, 0.0809151", \
          "0.110883, 0.111161, 0.111241, 0.111278, 0.111294", \
          "0.158185, 0.158469, 0.15854, 0.158572, 0.158587");
        }
      }
      internal_power () {
        related_pin : "RESET_BB";
        when : "!SA&!SB";
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0764642, 0.0767993, 0.0769411, 0.0770713, 0.0771321", \
          "0.076322, 0.0766342, 0.0767478, 0.0768362, 0.0768787", \
          "0.0804708, 0.0807599, 0.0808465, 0.0808944, 0.0809151", \
          "0.110883, 0.111161, 0.111241, 0.111278, 0.111294", \
          "0.158185, 0.158469, 0.15854, 0.158572, 0.158587");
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
          "1.10628, 1.37955, 1.77514, 2.85704, 3.98231", \
          "1.14002, 1.41323, 1.80867, 2.89052, 4.0158", \
          "1.27559, 1.54868, 1.94399, 3.02554, 4.15076", \
          "1.91217, 2.1852, 2.58041, 3.66204, 4.7873", \
          "2.8143, 3.08733, 3.48254, 4.56411, 5.68932");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0994718, 0.364578, 0.87724, 2.34612, 3.88035", \
          "0.0994881, 0.364574, 0.877279, 2.3461, 3.88035", \
          "0.0994869, 0.364515, 0.877281, 2.34611, 3.88035", \
          "0.0997905, 0.36463, 0.877267, 2.34612, 3.88035", \
          "0.0995411, 0.364613, 0.877245, 2.34612, 3.88035");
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
          "1.10628, 1.37955, 1.77514, 2.85704, 3.98231", \
          "1.14002, 1.41323, 1.80867, 2.89052, 4.0158", \
          "1.27559, 1.54868, 1.94399, 3.02554, 4.15076", \
          "1.91217, 2.1852, 2.58041, 3.66204, 4.7873", \
          "2.8143, 3.08733, 3.48254, 4.56411, 5.68932");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0994718, 0.364578, 0.87724, 2.34612, 3.88035", \
          "0.0994881, 0.364574, 0.877279, 2.3461, 3.88035", \
          "0.0994869, 0.364515, 0.877281, 2.34611, 3.88035", \
          "0.0997905, 0.36463, 0.877267, 2.34612, 3.88035", \
          "0.0995411, 0.364613, 0.877245, 2.34612, 3.88035");
        }
      }
      internal_power () {
        related_pin : "RESET_BA";
        when : "SA&SB";
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0866067, 0.0869754, 0.0871418, 0.0873109, 0.0873953", \
          "0.0859309, 0.0862793, 0.0864262, 0.0865651, 0.0866347", \
          "0.0894911, 0.0898127, 0.089929, 0.0900271, 0.0900755", \
          "0.118177, 0.118472, 0.118561, 0.118633, 0.118675", \
          "0.164506, 0.164789, 0.164864, 0.164914, 0.164948");
        }
      }
      internal_power () {
        related_pin : "RESET_BB";
        when : "SA&SB";
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0866067, 0.0869754, 0.0871418, 0.0873109, 0.0873953", \
          "0.0859309, 0.0862793, 0.0864262, 0.0865651, 0.0866347", \
          "0.0894911, 0.0898127, 0.089929, 0.0900271, 0.0900755", \
          "0.118177, 0.118472, 0.118561, 0.118633, 0.118675", \
          "0.164506, 0.164789, 0.164864, 0.164914, 0.164948");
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
          "1.00992, 1.29349, 1.75066, 3.01553, 4.33193", \
          "1.03243, 1.31596, 1.77324, 3.03823, 4.35467", \
          "1.12224, 1.40562, 1.8627, 3.12746, 4.44385", \
          "1.60561, 1.88882, 2.34569, 3.61014, 4.92636", \
          "2.25616, 2.53931, 2.99619, 4.26055, 5.57676");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0907283, 0.41233, 1.04902, 2.83783, 4.70172", \
          "0.0906728, 0.412277, 1.04899, 2.83784, 4.70172", \
          "0.0906304, 0.412276, 1.04901, 2.83783, 4.70172", \
          "0.0908432, 0.412284, 1.04904, 2.83784, 4.70172", \
          "0.0910081, 0.412374, 1.04902, 2.83783, 4.70172");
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
          "1.00992, 1.29349, 1.75066, 3.01553, 4.33193", \
          "1.03243, 1.31596, 1.77324, 3.03823, 4.35467", \
          "1.12224, 1.40562, 1.8627, 3.12746, 4.44385", \
          "1.60561, 1.88882, 2.34569, 3.61014, 4.92636", \
          "2.25616, 2.53931, 2.99619, 4.26055, 5.57676");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0907283, 0.41233, 1.04902, 2.83783, 4.70172", \
          "0.0906728, 0.412277, 1.04899, 2.83784, 4.70172", \
          "0.0906304, 0.412276, 1.04901, 2.83783, 4.70172", \
          "0.0908432, 0.412284, 1.04904, 2.83784, 4.70172", \
          "0.0910081, 0.412374, 1.04902, 2.83783, 4.70172");
        }
      }
      internal_power () {
        related_pin : "RESET_BA";
        when : "SA&SB";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0750866, 0.0754154, 0.0755467, 0.0756616, 0.0756943", \
          "0.0737279, 0.074045, 0.0741705, 0.0742748, 0.074315", \
          "0.0748116, 0.0751041, 0.0751968, 0.0752639, 0.0752752", \
          "0.0975678, 0.0978413, 0.0979072, 0.0979197, 0.097916", \
          "0.131281, 0.131556, 0.131621, 0.131637, 0.13163");
        }
      }
      internal_power () {
        related_pin : "RESET_BB";
        when : "SA&SB";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0750866, 0.0754154, 0.0755467, 0.0756616, 0.0756943", \
          "0.0737279, 0.074045, 0.0741705, 0.0742748, 0.074315", \
          "0.0748116, 0.0751041, 0.0751968, 0.0752639, 0.0752752", \
          "0.0975678, 0.0978413, 0.0979072, 0.0979197, 0.097916", \
          "0.131281, 0.131556, 0.131621, 0.131637, 0.13163");
        }
      }
    }
  }
}
