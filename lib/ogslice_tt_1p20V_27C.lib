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
    area : 127.008;
    cell_leakage_power : 392.901;
    leakage_power () {
      value : 243.609;
      when : "!D&!GATE_A&!GATE_B&!Q";
    }
    leakage_power () {
      value : 340.111;
      when : "!D&!GATE_A&!GATE_B&Q";
    }
    leakage_power () {
      value : 396.629;
      when : "D&!GATE_A&!GATE_B&!Q";
    }
    leakage_power () {
      value : 270.481;
      when : "D&!GATE_A&!GATE_B&Q";
    }
    leakage_power () {
      value : 539.883;
      when : "!D&GATE_A&GATE_B&!Q";
    }
    leakage_power () {
      value : 566.691;
      when : "D&GATE_A&GATE_B&Q";
    }
    latch (IQ, IQN) {
      enable : "(GATE_A & GATE_B)";
      data_in : "D";
    }
    pin (D) {
      direction : input;
      capacitance : 0.01678;
      rise_capacitance : 0.0168689;
      fall_capacitance : 0.016691;
      timing () {
        related_pin : "GATE_A";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "0.328125, 0.3864, 0.917288", \
          "0.421365, 0.543743, 0.995961", \
          "2.21821, 2.25899, 2.42003");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "0.275, 0.41486, 0.864073", \
          "0.48479, 0.589685, 1.05358", \
          "2.19997, 2.33409, 2.71623");
        }
      }
      timing () {
        related_pin : "GATE_B";
        timing_type : setup_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "0.328125, 0.3864, 0.917288", \
          "0.421365, 0.543743, 0.995961", \
          "2.21821, 2.25899, 2.42003");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "0.275, 0.41486, 0.864073", \
          "0.48479, 0.589685, 1.05358", \
          "2.19997, 2.33409, 2.71623");
        }
      }
      timing () {
        related_pin : "GATE_A";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "-0.165625, -0.282175, -0.772225", \
          "-0.24721, -0.381242, -0.842175", \
          "-0.655585, -0.743017, -1.22153");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "-0.184375, -0.300925, -0.790975", \
          "-0.277615, -0.40582, -0.88426", \
          "-0.604315, -0.750093, -1.57315");
        }
      }
      timing () {
        related_pin : "GATE_B";
        timing_type : hold_falling;
        rise_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "-0.165625, -0.282175, -0.772225", \
          "-0.24721, -0.381242, -0.842175", \
          "-0.655585, -0.743017, -1.22153");
        }
        fall_constraint (constraint_3x3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          index_2 ("0.0186, 0.3294, 2.5074");
          values ( \
          "-0.184375, -0.300925, -0.790975", \
          "-0.277615, -0.40582, -0.88426", \
          "-0.604315, -0.750093, -1.57315");
        }
      }
      internal_power () {
        when : "!GATE_A&!GATE_B&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00939004, 0.00870662, 0.00845245, 0.00997651, 0.0129304");
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0140061, 0.0132793, 0.0131441, 0.0147445, 0.0177101");
        }
      }
      internal_power () {
        when : "!GATE_A&!GATE_B&Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0106381, 0.00989254, 0.00965044, 0.0111853, 0.0141551");
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0123168, 0.0116156, 0.0114644, 0.0130682, 0.0160273");
        }
      }
    }
    pin (GATE_A) {
      direction : input;
      clock : true;
      capacitance : 0.0166212;
      rise_capacitance : 0.016635;
      fall_capacitance : 0.0166074;
      timing () {
        related_pin : "GATE_A";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ("0.2375, 0.488368, 1.61554");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00950084, 0.00906358, 0.00894076, 0.00952982, 0.0106394");
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00230511, 0.00193456, 0.00173285, 0.00234146, 0.00360611");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00941027, 0.00896766, 0.00883954, 0.00943655, 0.0105463");
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0024235, 0.00205793, 0.00186575, 0.00249995, 0.00377927");
        }
      }
    }
    pin (GATE_B) {
      direction : input;
      clock : true;
      capacitance : 0.0176514;
      rise_capacitance : 0.0175428;
      fall_capacitance : 0.01776;
      timing () {
        related_pin : "GATE_B";
        timing_type : min_pulse_width;
        rise_constraint (pulse_3) {
          index_1 ("0.0186, 0.3294, 2.5074");
          values ("0.2375, 0.488368, 1.61554");
        }
      }
      internal_power () {
        when : "!D&!Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00950084, 0.00906358, 0.00894076, 0.00952982, 0.0106394");
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00230511, 0.00193456, 0.00173285, 0.00234146, 0.00360611");
        }
      }
      internal_power () {
        when : "D&Q";
        rise_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.00941027, 0.00896766, 0.00883954, 0.00943655, 0.0105463");
        }
        fall_power (passive_5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          values ("0.0024235, 0.00205793, 0.00186575, 0.00249995, 0.00377927");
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
          "0.394168, 0.555197, 0.841962, 1.64042, 2.47217", \
          "0.426906, 0.587895, 0.874672, 1.6732, 2.5049", \
          "0.52637, 0.687376, 0.974067, 1.77263, 2.60436", \
          "0.794699, 0.95636, 1.24321, 2.04166, 2.87344", \
          "1.02871, 1.19093, 1.4778, 2.27614, 3.10791");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0634945, 0.277221, 0.687508, 1.83214, 3.02462", \
          "0.0635108, 0.277209, 0.687548, 1.83214, 3.02461", \
          "0.0634831, 0.277256, 0.687496, 1.83214, 3.02462", \
          "0.063799, 0.277256, 0.687576, 1.83219, 3.02462", \
          "0.0639207, 0.277077, 0.687447, 1.8323, 3.02471");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.437766, 0.576919, 0.805816, 1.43999, 2.10015", \
          "0.469935, 0.60903, 0.837995, 1.47216, 2.13229", \
          "0.567717, 0.706714, 0.935621, 1.56981, 2.22996", \
          "0.816756, 0.956252, 1.18537, 1.81956, 2.47973", \
          "1.01604, 1.15566, 1.38451, 2.01911, 2.67947");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0634394, 0.221489, 0.528778, 1.39737, 2.30288", \
          "0.0631653, 0.221531, 0.528772, 1.39737, 2.30288", \
          "0.0632004, 0.221548, 0.528735, 1.39737, 2.30286", \
          "0.0635059, 0.221666, 0.528981, 1.39739, 2.30288", \
          "0.0632435, 0.221599, 0.529116, 1.39796, 2.30329");
        }
      }
      internal_power () {
        related_pin : "D";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0692497, 0.0693602, 0.0693624, 0.0694462, 0.0694914", \
          "0.0699277, 0.0700186, 0.070023, 0.0700981, 0.0701503", \
          "0.0752958, 0.0753741, 0.0753733, 0.0754438, 0.0754961", \
          "0.0941004, 0.0942155, 0.0942039, 0.0942592, 0.0943188", \
          "0.115455, 0.115642, 0.115617, 0.115627, 0.115668");
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0702493, 0.0703674, 0.0704077, 0.0705171, 0.0705825", \
          "0.070928, 0.0710197, 0.0710607, 0.0711619, 0.0712165", \
          "0.0764688, 0.0765208, 0.0765473, 0.0766466, 0.0766971", \
          "0.0912596, 0.0913375, 0.0913245, 0.0913824, 0.0914093", \
          "0.106281, 0.106376, 0.106333, 0.106351, 0.106382");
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
          "0.42739, 0.588442, 0.874276, 1.67225, 2.5042", \
          "0.459852, 0.620939, 0.906697, 1.70447, 2.53636", \
          "0.574357, 0.735319, 1.02113, 1.81853, 2.65023", \
          "0.954851, 1.11642, 1.40246, 2.19955, 3.03073", \
          "1.31821, 1.48038, 1.7666, 2.5634, 3.39442");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0633575, 0.277184, 0.687551, 1.83215, 3.02461", \
          "0.0631043, 0.277195, 0.687543, 1.83215, 3.02461", \
          "0.0633555, 0.277247, 0.687547, 1.83213, 3.0246", \
          "0.0631359, 0.277086, 0.687544, 1.83213, 3.0246", \
          "0.0633235, 0.277054, 0.687222, 1.83206, 3.02462");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.423852, 0.562832, 0.791708, 1.42579, 2.0859", \
          "0.455854, 0.594967, 0.823543, 1.45766, 2.1178", \
          "0.572592, 0.711496, 0.939894, 1.5737, 2.23393", \
          "0.979899, 1.11822, 1.34671, 1.98013, 2.64012", \
          "1.35451, 1.49291, 1.72112, 2.35459, 3.01447");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0634757, 0.22145, 0.528727, 1.39735, 2.30284", \
          "0.0632859, 0.221439, 0.528765, 1.39734, 2.30286", \
          "0.0635124, 0.221405, 0.52876, 1.39734, 2.30284", \
          "0.0634366, 0.221431, 0.528804, 1.39738, 2.30288", \
          "0.0632723, 0.221596, 0.528949, 1.39744, 2.30291");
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
          "0.42739, 0.588442, 0.874276, 1.67225, 2.5042", \
          "0.459852, 0.620939, 0.906697, 1.70447, 2.53636", \
          "0.574357, 0.735319, 1.02113, 1.81853, 2.65023", \
          "0.954851, 1.11642, 1.40246, 2.19955, 3.03073", \
          "1.31821, 1.48038, 1.7666, 2.5634, 3.39442");
        }
        rise_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0633575, 0.277184, 0.687551, 1.83215, 3.02461", \
          "0.0631043, 0.277195, 0.687543, 1.83215, 3.02461", \
          "0.0633555, 0.277247, 0.687547, 1.83213, 3.0246", \
          "0.0631359, 0.277086, 0.687544, 1.83213, 3.0246", \
          "0.0633235, 0.277054, 0.687222, 1.83206, 3.02462");
        }
        cell_fall (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.423852, 0.562832, 0.791708, 1.42579, 2.0859", \
          "0.455854, 0.594967, 0.823543, 1.45766, 2.1178", \
          "0.572592, 0.711496, 0.939894, 1.5737, 2.23393", \
          "0.979899, 1.11822, 1.34671, 1.98013, 2.64012", \
          "1.35451, 1.49291, 1.72112, 2.35459, 3.01447");
        }
        fall_transition (delay_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0634757, 0.22145, 0.528727, 1.39735, 2.30284", \
          "0.0632859, 0.221439, 0.528765, 1.39734, 2.30286", \
          "0.0635124, 0.221405, 0.52876, 1.39734, 2.30284", \
          "0.0634366, 0.221431, 0.528804, 1.39738, 2.30288", \
          "0.0632723, 0.221596, 0.528949, 1.39744, 2.30291");
        }
      }
      internal_power () {
        related_pin : "GATE_A";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.072571, 0.0726855, 0.0725226, 0.0724507, 0.0724838", \
          "0.0727324, 0.0728425, 0.0726753, 0.0725678, 0.0725894", \
          "0.0778652, 0.0779453, 0.0777695, 0.0776295, 0.0776366", \
          "0.10064, 0.100771, 0.100612, 0.100421, 0.100357", \
          "0.123737, 0.123913, 0.123799, 0.12358, 0.123495");
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0687027, 0.0687588, 0.0687309, 0.0687916, 0.0688484", \
          "0.0684019, 0.0684535, 0.0683917, 0.0684568, 0.0685138", \
          "0.0735878, 0.0736128, 0.0735262, 0.0735423, 0.0736011", \
          "0.0979694, 0.0978976, 0.0978001, 0.0977505, 0.0977821", \
          "0.12124, 0.121167, 0.121024, 0.120965, 0.120975");
        }
      }
      internal_power () {
        related_pin : "GATE_B";
        rise_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.072571, 0.0726855, 0.0725226, 0.0724507, 0.0724838", \
          "0.0727324, 0.0728425, 0.0726753, 0.0725678, 0.0725894", \
          "0.0778652, 0.0779453, 0.0777695, 0.0776295, 0.0776366", \
          "0.10064, 0.100771, 0.100612, 0.100421, 0.100357", \
          "0.123737, 0.123913, 0.123799, 0.12358, 0.123495");
        }
        fall_power (energy_5x5) {
          index_1 ("0.0186, 0.0966, 0.3294, 1.263, 2.5074");
          index_2 ("0.001, 0.0234, 0.0648, 0.18, 0.3");
          values ( \
          "0.0687027, 0.0687588, 0.0687309, 0.0687916, 0.0688484", \
          "0.0684019, 0.0684535, 0.0683917, 0.0684568, 0.0685138", \
          "0.0735878, 0.0736128, 0.0735262, 0.0735423, 0.0736011", \
          "0.0979694, 0.0978976, 0.0978001, 0.0977505, 0.0977821", \
          "0.12124, 0.121167, 0.121024, 0.120965, 0.120975");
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
