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
    area : 123.379;
    cell_leakage_power : 1856.44;
    leakage_power () {
      value : 1148.79;
      when : "!D&!GATE_A&!GATE_B&!Q";
    }
    leakage_power () {
      value : 1534.15;
      when : "!D&!GATE_A&!GATE_B&Q";
    }
    leakage_power () {
      value : 1868.43;
      when : "D&!GATE_A&!GATE_B&!Q";
    }
    leakage_power () {
      value : 1366.09;
      when : "D&!GATE_A&!GATE_B&Q";
    }
    leakage_power () {
      value : 2501.93;
      when : "!D&GATE_A&GATE_B&!Q";
    }
    leakage_power () {
      value : 2719.23;
      when : "D&GATE_A&GATE_B&Q";
    }
    latch (IQ, IQN) {
      enable : "(GATE_A & GATE_B)";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.0162157;
      rise_capacitance : 0.0163157;
      fall_capacitance : 0.0161156;
      timing () {
        related_pin : "GATE_A";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "0.54375, 0.54375, 1.3605", \
          "0.54375, 0.679688, 1.29221", \
          "2.17725, 2.31315, 2.8058");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "0.4125, 0.55236, 1.20576", \
          "0.59898, 0.719588, 1.38527", \
          "2.31415, 2.42951, 3.02224");
        }
      }
      timing () {
        related_pin : "GATE_B";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "0.54375, 0.54375, 1.3605", \
          "0.54375, 0.679688, 1.29221", \
          "2.17725, 2.31315, 2.8058");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "0.4125, 0.55236, 1.20576", \
          "0.59898, 0.719588, 1.38527", \
          "2.31415, 2.42951, 3.02224");
        }
      }
      timing () {
        related_pin : "GATE_A";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "-0.25, -0.38986, -1.0841", \
          "-0.31993, -0.471445, -1.10447", \
          "-0.728305, -0.844901, -1.49545");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "-0.278125, -0.417985, -1.03055", \
          "-0.348055, -0.47626, -1.12094", \
          "-0.674755, -0.820532, -1.6349");
        }
      }
      timing () {
        related_pin : "GATE_B";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "-0.25, -0.38986, -1.0841", \
          "-0.31993, -0.471445, -1.10447", \
          "-0.728305, -0.844901, -1.49545");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "-0.278125, -0.417985, -1.03055", \
          "-0.348055, -0.47626, -1.12094", \
          "-0.674755, -0.820532, -1.6349");
        }
      }
      internal_power () {
        when : "!GATE_A&!GATE_B&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00847674, 0.0080403, 0.00765609, 0.0079283, 0.00882508");
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0110663, 0.0105513, 0.0101997, 0.010504, 0.0113693");
        }
      }
      internal_power () {
        when : "!GATE_A&!GATE_B&Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.008677, 0.00817887, 0.00779369, 0.00806455, 0.00896932");
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0108794, 0.0104246, 0.0100789, 0.0103735, 0.0112335");
        }
      }
    }
    pin (GATE_A) {
      direction : input;
      clock : true;
      capacitance : 0.0123991;
      rise_capacitance : 0.0124292;
      fall_capacitance : 0.012369;
      timing () {
        related_pin : "GATE_A";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ("0.3375, 0.586129, 2.01179");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00744295, 0.00708226, 0.00687231, 0.00693814, 0.00725946");
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0021884, 0.0019908, 0.00178034, 0.00180802, 0.0021688");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00668257, 0.00633117, 0.00612265, 0.00619261, 0.00651802");
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00297529, 0.00277295, 0.00256875, 0.00261246, 0.00298517");
        }
      }
    }
    pin (GATE_B) {
      direction : input;
      clock : true;
      capacitance : 0.0119594;
      rise_capacitance : 0.0119491;
      fall_capacitance : 0.0119698;
      timing () {
        related_pin : "GATE_B";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ("0.3375, 0.586129, 2.01179");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00744295, 0.00708226, 0.00687231, 0.00693814, 0.00725946");
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0021884, 0.0019908, 0.00178034, 0.00180802, 0.0021688");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00668257, 0.00633117, 0.00612265, 0.00619261, 0.00651802");
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00297529, 0.00277295, 0.00256875, 0.00261246, 0.00298517");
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
          "0.634515, 0.895759, 1.35673, 2.62742, 3.94595", \
          "0.667921, 0.929152, 1.3902, 2.6609, 3.97943", \
          "0.777065, 1.03827, 1.49915, 2.76986, 4.08841", \
          "1.13171, 1.39395, 1.85435, 3.12444, 4.44296", \
          "1.46501, 1.72878, 2.1893, 3.45863, 4.77698");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.103221, 0.435375, 1.07681, 2.86589, 4.72984", \
          "0.103416, 0.435329, 1.07681, 2.86588, 4.72983", \
          "0.103443, 0.435401, 1.07681, 2.86591, 4.72983", \
          "0.103435, 0.435352, 1.07679, 2.86589, 4.72982", \
          "0.103433, 0.435748, 1.07727, 2.86589, 4.72982");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.685333, 0.927074, 1.32341, 2.40903, 3.53547", \
          "0.718691, 0.960402, 1.35672, 2.44232, 3.56877", \
          "0.825661, 1.06727, 1.46347, 2.54907, 3.67563", \
          "1.16281, 1.40472, 1.80034, 2.88572, 4.01246", \
          "1.45058, 1.69324, 2.08908, 3.17421, 4.30091");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.10608, 0.373352, 0.896347, 2.36842, 3.90274", \
          "0.106075, 0.373342, 0.896343, 2.36842, 3.90275", \
          "0.106054, 0.373333, 0.896345, 2.36842, 3.90274", \
          "0.105772, 0.373229, 0.896311, 2.36841, 3.90274", \
          "0.105218, 0.37384, 0.897352, 2.36853, 3.90274");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0544042, 0.0547695, 0.055172, 0.055626, 0.0557919", \
          "0.0543802, 0.0547393, 0.0551451, 0.0556014, 0.0557671", \
          "0.0565166, 0.0568655, 0.0572524, 0.0577104, 0.0578756", \
          "0.0650856, 0.0654842, 0.0658345, 0.0662476, 0.0664171", \
          "0.0752415, 0.0757058, 0.0760227, 0.0763773, 0.076536");
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0542608, 0.0548401, 0.0553002, 0.0557088, 0.0558591", \
          "0.0541817, 0.0547485, 0.0552004, 0.055601, 0.0557493", \
          "0.0567008, 0.0572396, 0.0576811, 0.0580697, 0.0582184", \
          "0.0656527, 0.0662213, 0.066588, 0.0669318, 0.0670694", \
          "0.0738923, 0.0744701, 0.074783, 0.0750709, 0.0751908");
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
          "0.697782, 0.958332, 1.41756, 2.68806, 4.00734", \
          "0.729844, 0.990485, 1.44935, 2.71954, 4.0388", \
          "0.844969, 1.10555, 1.56421, 2.83348, 4.15252", \
          "1.29742, 1.55863, 2.01742, 3.28535, 4.60336", \
          "1.76237, 2.0246, 2.48346, 3.75079, 5.0683");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.102951, 0.435329, 1.07681, 2.8659, 4.72983", \
          "0.102967, 0.435436, 1.07676, 2.86589, 4.72984", \
          "0.102964, 0.435437, 1.07681, 2.86589, 4.72984", \
          "0.103076, 0.435398, 1.0768, 2.8659, 4.72984", \
          "0.102863, 0.435131, 1.07667, 2.86589, 4.72983");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.673571, 0.917026, 1.31236, 2.39659, 3.52262", \
          "0.703467, 0.946761, 1.34183, 2.42614, 3.55225", \
          "0.817746, 1.0608, 1.4553, 2.53954, 3.66581", \
          "1.29769, 1.53957, 1.93408, 3.01773, 4.14416", \
          "1.79309, 2.03399, 2.42871, 3.51247, 4.63877");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.105141, 0.37285, 0.896227, 2.36835, 3.90269", \
          "0.105122, 0.372917, 0.896228, 2.36835, 3.9027", \
          "0.105142, 0.372906, 0.896191, 2.36836, 3.9027", \
          "0.105721, 0.373194, 0.89625, 2.36835, 3.90268", \
          "0.106196, 0.373496, 0.896285, 2.36836, 3.9027");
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
          "0.697782, 0.958332, 1.41756, 2.68806, 4.00734", \
          "0.729844, 0.990485, 1.44935, 2.71954, 4.0388", \
          "0.844969, 1.10555, 1.56421, 2.83348, 4.15252", \
          "1.29742, 1.55863, 2.01742, 3.28535, 4.60336", \
          "1.76237, 2.0246, 2.48346, 3.75079, 5.0683");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.102951, 0.435329, 1.07681, 2.8659, 4.72983", \
          "0.102967, 0.435436, 1.07676, 2.86589, 4.72984", \
          "0.102964, 0.435437, 1.07681, 2.86589, 4.72984", \
          "0.103076, 0.435398, 1.0768, 2.8659, 4.72984", \
          "0.102863, 0.435131, 1.07667, 2.86589, 4.72983");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.673571, 0.917026, 1.31236, 2.39659, 3.52262", \
          "0.703467, 0.946761, 1.34183, 2.42614, 3.55225", \
          "0.817746, 1.0608, 1.4553, 2.53954, 3.66581", \
          "1.29769, 1.53957, 1.93408, 3.01773, 4.14416", \
          "1.79309, 2.03399, 2.42871, 3.51247, 4.63877");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.105141, 0.37285, 0.896227, 2.36835, 3.90269", \
          "0.105122, 0.372917, 0.896228, 2.36835, 3.9027", \
          "0.105142, 0.372906, 0.896191, 2.36836, 3.9027", \
          "0.105721, 0.373194, 0.89625, 2.36835, 3.90268", \
          "0.106196, 0.373496, 0.896285, 2.36836, 3.9027");
        }
      }
      internal_power () {
        related_pin : "GATE_A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0583653, 0.0586485, 0.0588758, 0.0592433, 0.0594216", \
          "0.0586426, 0.0589347, 0.0591355, 0.0594853, 0.0596644", \
          "0.0612529, 0.0615297, 0.0617038, 0.061995, 0.0621633", \
          "0.0749353, 0.0752337, 0.0754161, 0.0756257, 0.0757352", \
          "0.0885521, 0.088912, 0.0890923, 0.0892537, 0.0893297");
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0573721, 0.0580226, 0.0583603, 0.0586563, 0.0587617", \
          "0.0568129, 0.0574462, 0.0577677, 0.0580583, 0.0581633", \
          "0.0590326, 0.0596356, 0.0599164, 0.0601977, 0.0603221", \
          "0.0727822, 0.0732891, 0.0735689, 0.073803, 0.0739261", \
          "0.0871183, 0.0875402, 0.0878312, 0.088068, 0.0881806");
        }
      }
      internal_power () {
        related_pin : "GATE_B";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0583653, 0.0586485, 0.0588758, 0.0592433, 0.0594216", \
          "0.0586426, 0.0589347, 0.0591355, 0.0594853, 0.0596644", \
          "0.0612529, 0.0615297, 0.0617038, 0.061995, 0.0621633", \
          "0.0749353, 0.0752337, 0.0754161, 0.0756257, 0.0757352", \
          "0.0885521, 0.088912, 0.0890923, 0.0892537, 0.0893297");
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0573721, 0.0580226, 0.0583603, 0.0586563, 0.0587617", \
          "0.0568129, 0.0574462, 0.0577677, 0.0580583, 0.0581633", \
          "0.0590326, 0.0596356, 0.0599164, 0.0601977, 0.0603221", \
          "0.0727822, 0.0732891, 0.0735689, 0.073803, 0.0739261", \
          "0.0871183, 0.0875402, 0.0878312, 0.088068, 0.0881806");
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
