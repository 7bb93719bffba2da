/* ixw_fast_3p60V_m40C.lib, written by ixw-char from the sign-off's extracted netlists; do not edit */
library (ixw_fast_3p60V_m40C) {
  comment : "ixw thick-oxide cells, sg13_hv devices, fast_3p60V_m40C" ;
  delay_model : table_lookup ;
  technology (cmos) ;
  revision : "1" ;
  time_unit : "1ns" ;
  voltage_unit : "1V" ;
  current_unit : "1mA" ;
  pulling_resistance_unit : "1kohm" ;
  leakage_power_unit : "1pW" ;
  capacitive_load_unit (1, pf) ;
  input_threshold_pct_rise : 50 ;
  output_threshold_pct_rise : 50 ;
  slew_lower_threshold_pct_rise : 20 ;
  slew_upper_threshold_pct_rise : 80 ;
  input_threshold_pct_fall : 50 ;
  output_threshold_pct_fall : 50 ;
  slew_lower_threshold_pct_fall : 20 ;
  slew_upper_threshold_pct_fall : 80 ;
  slew_derate_from_library : 1 ;
  nom_process : 1 ;
  nom_voltage : 3.6 ;
  nom_temperature : -40 ;
  operating_conditions (fast_3p60V_m40C) {
    process : 1 ;
    voltage : 3.6 ;
    temperature : -40 ;
  }
  default_operating_conditions : fast_3p60V_m40C ;
  voltage_map (VDD, 3.6) ;
  voltage_map (VSS, 0) ;
  default_cell_leakage_power : 0 ;
  default_fanout_load : 1 ;
  default_inout_pin_cap : 0 ;
  default_input_pin_cap : 0 ;
  default_output_pin_cap : 0 ;
  default_leakage_power_density : 0 ;
  default_max_transition : 1.5 ;
  lu_table_template (delay_template) {
    variable_1 : input_net_transition ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
    index_2 ("0.01, 0.02, 0.03, 0.04, 0.05") ;
  }
  power_lut_template (energy_template) {
    variable_1 : input_transition_time ;
    variable_2 : total_output_net_capacitance ;
    index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
    index_2 ("0.01, 0.02, 0.03, 0.04, 0.05") ;
  }
  lu_table_template (constraint_template) {
    variable_1 : constrained_pin_transition ;
    variable_2 : related_pin_transition ;
    index_1 ("0.1, 0.2, 0.3") ;
    index_2 ("0.1, 0.2, 0.3") ;
  }
  lu_table_template (pulse_template) {
    variable_1 : related_pin_transition ;
    index_1 ("0.1, 0.2, 0.3") ;
  }

  cell (ixw_clkdrv_x4) {
    area : 31.4496 ;
    cell_leakage_power : 11.1754 ;
    leakage_power () {
      when : "!A" ;
      value : 17.7831 ;
    }
    leakage_power () {
      when : "A" ;
      value : 4.56762 ;
    }
    pg_pin (VDD) {
      pg_type : primary_power ;
      voltage_name : VDD ;
    }
    pg_pin (VSS) {
      pg_type : primary_ground ;
      voltage_name : VSS ;
    }
    pin (A) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.00599064 ;
      rise_capacitance : 0.00598944 ;
      fall_capacitance : 0.00599064 ;
    }
    pin (X) {
      direction : output ;
      function : "A" ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      max_capacitance : 0.4 ;
      timing () {
        related_pin : "A" ;
        timing_sense : positive_unate ;
        timing_type : combinational ;
        cell_rise (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.06, 0.15, 0.4") ;
          values ( \
            "0.102845, 0.116844, 0.143949, 0.194806, 0.330103", \
            "0.117668, 0.131639, 0.158654, 0.209457, 0.344611", \
            "0.151152, 0.166132, 0.193955, 0.24482, 0.379071", \
            "0.196648, 0.214015, 0.244868, 0.297436, 0.430848", \
            "0.254904, 0.27618, 0.313285, 0.371961, 0.50849" \
          ) ;
        }
        rise_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.06, 0.15, 0.4") ;
          values ( \
            "0.0237958, 0.0351647, 0.0623135, 0.125889, 0.314161", \
            "0.0239121, 0.0353024, 0.062537, 0.12618, 0.314211", \
            "0.028456, 0.0397478, 0.0665871, 0.128323, 0.31441", \
            "0.0369935, 0.0494808, 0.0757324, 0.134501, 0.316029", \
            "0.0526279, 0.0676328, 0.0959178, 0.152843, 0.326502" \
          ) ;
        }
        cell_fall (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.06, 0.15, 0.4") ;
          values ( \
            "0.0936889, 0.108992, 0.140646, 0.201959, 0.367207", \
            "0.114246, 0.12944, 0.160851, 0.221985, 0.387108", \
            "0.159663, 0.175538, 0.207453, 0.268177, 0.43213", \
            "0.232584, 0.250437, 0.284822, 0.346817, 0.509297", \
            "0.357916, 0.37926, 0.419003, 0.487024, 0.65241" \
          ) ;
        }
        fall_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.06, 0.15, 0.4") ;
          values ( \
            "0.0219683, 0.035258, 0.0663662, 0.138774, 0.351882", \
            "0.0221173, 0.0354729, 0.0666832, 0.138958, 0.351914", \
            "0.0269546, 0.0401891, 0.0707378, 0.140902, 0.352125", \
            "0.0360552, 0.0503491, 0.0809552, 0.147914, 0.353657", \
            "0.0526838, 0.0696338, 0.102454, 0.168031, 0.365195" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.06, 0.15, 0.4") ;
          values ( \
            "0.278468, 0.253818, 0.236336, 0.228715, 0.225612", \
            "0.290483, 0.265496, 0.246766, 0.237888, 0.234576", \
            "0.3712, 0.339782, 0.309406, 0.288958, 0.27972", \
            "0.564314, 0.522648, 0.473141, 0.436514, 0.4023", \
            "1.02888, 0.976892, 0.893912, 0.823604, 0.750816" \
          ) ;
        }
        fall_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.06, 0.15, 0.4") ;
          values ( \
            "0.330016, 0.313947, 0.303001, 0.298801, 0.297231", \
            "0.344146, 0.327097, 0.313708, 0.307766, 0.30519", \
            "0.424804, 0.400781, 0.376348, 0.36104, 0.348778", \
            "0.616831, 0.582271, 0.539708, 0.50373, 0.470117", \
            "1.07909, 1.03263, 0.96246, 0.89307, 0.818784" \
          ) ;
        }
      }
    }
  }

  cell (ixw_tiehi) {
    area : 10.4832 ;
    cell_leakage_power : -1.56125e-06 ;
    pg_pin (VDD) {
      pg_type : primary_power ;
      voltage_name : VDD ;
    }
    pg_pin (VSS) {
      pg_type : primary_ground ;
      voltage_name : VSS ;
    }
    pin (HI) {
      direction : output ;
      function : "1" ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
    }
  }

  cell (ixw_tielo) {
    area : 10.4832 ;
    cell_leakage_power : -1.79035e-05 ;
    pg_pin (VDD) {
      pg_type : primary_power ;
      voltage_name : VDD ;
    }
    pg_pin (VSS) {
      pg_type : primary_ground ;
      voltage_name : VSS ;
    }
    pin (LO) {
      direction : output ;
      function : "0" ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
    }
  }

  cell (ixw_tap) {
    area : 10.4832 ;
    dont_touch : true ;
    dont_use : true ;
    pg_pin (VDD) {
      pg_type : primary_power ;
      voltage_name : VDD ;
    }
    pg_pin (VSS) {
      pg_type : primary_ground ;
      voltage_name : VSS ;
    }
  }

  cell (ixw_fill_1) {
    area : 2.6208 ;
    dont_touch : true ;
    dont_use : true ;
    pg_pin (VDD) {
      pg_type : primary_power ;
      voltage_name : VDD ;
    }
    pg_pin (VSS) {
      pg_type : primary_ground ;
      voltage_name : VSS ;
    }
  }

  cell (ixw_fill_2) {
    area : 5.2416 ;
    dont_touch : true ;
    dont_use : true ;
    pg_pin (VDD) {
      pg_type : primary_power ;
      voltage_name : VDD ;
    }
    pg_pin (VSS) {
      pg_type : primary_ground ;
      voltage_name : VSS ;
    }
  }

  cell (ixw_dff_dice) {
    area : 152.0064 ;
    cell_leakage_power : 33.0477 ;
    leakage_power () {
      when : "!D & !CLK & !Q" ;
      value : 44.0223 ;
    }
    leakage_power () {
      when : "!D & !CLK & Q" ;
      value : 35.3091 ;
    }
    leakage_power () {
      when : "!D & CLK & !Q" ;
      value : 26.3582 ;
    }
    leakage_power () {
      when : "!D & CLK & Q" ;
      value : 26.5016 ;
    }
    leakage_power () {
      when : "D & !CLK & !Q" ;
      value : 30.8932 ;
    }
    leakage_power () {
      when : "D & !CLK & Q" ;
      value : 21.9663 ;
    }
    leakage_power () {
      when : "D & CLK & !Q" ;
      value : 39.7005 ;
    }
    leakage_power () {
      when : "D & CLK & Q" ;
      value : 39.6302 ;
    }
    pg_pin (VDD) {
      pg_type : primary_power ;
      voltage_name : VDD ;
    }
    pg_pin (VSS) {
      pg_type : primary_ground ;
      voltage_name : VSS ;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK" ;
      next_state : "D" ;
    }
    pin (D) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.00618106 ;
      rise_capacitance : 0.00618106 ;
      fall_capacitance : 0.0061145 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.296232, 0.268216, 0.258466", \
            "0.377898, 0.340542, 0.330792", \
            "0.702698, 0.675108, 0.653936" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.252024, 0.226368, 0.188516", \
            "0.343086, 0.327195, 0.289343", \
            "0.73431, 0.709345, 0.676375" \
          ) ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "-0.145474, -0.145474, -0.178784", \
            "-0.217015, -0.228732, -0.252276", \
            "-0.516807, -0.528524, -0.571061" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "-0.102034, -0.0792343, -0.037464", \
            "-0.199982, -0.177182, -0.149736", \
            "-0.572824, -0.57269, -0.568905" \
          ) ;
        }
      }
    }
    pin (CLK) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.0133463 ;
      rise_capacitance : 0.0132627 ;
      fall_capacitance : 0.0133463 ;
      clock : true ;
      timing () {
        related_pin : "CLK" ;
        timing_type : min_pulse_width ;
        rise_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("0.161469, 0.4375, 1.75") ;
        }
        fall_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("0.282894, 0.4375, 1.75") ;
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.27675") ;
        }
        fall_power (scalar) {
          values ("0.45338") ;
        }
      }
    }
    pin (Q) {
      direction : output ;
      function : "IQ" ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      max_capacitance : 0.2 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : rising_edge ;
        timing_sense : non_unate ;
        cell_rise (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.275129, 0.31279, 0.379625, 0.488006, 0.70398", \
            "0.290176, 0.328046, 0.394619, 0.503153, 0.719137", \
            "0.321458, 0.359275, 0.426002, 0.533965, 0.749891", \
            "0.366417, 0.404145, 0.470762, 0.578943, 0.794918", \
            "0.428368, 0.466109, 0.532865, 0.641133, 0.856652" \
          ) ;
        }
        rise_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0344387, 0.0758539, 0.163895, 0.315195, 0.620628", \
            "0.0346511, 0.0763201, 0.164228, 0.316052, 0.620916", \
            "0.0349988, 0.0759579, 0.164105, 0.315247, 0.620607", \
            "0.0345989, 0.0760835, 0.164221, 0.315873, 0.620972", \
            "0.0349842, 0.076266, 0.164246, 0.315814, 0.620555" \
          ) ;
        }
        cell_fall (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.286632, 0.332051, 0.413135, 0.54533, 0.809599", \
            "0.301803, 0.347192, 0.428252, 0.56007, 0.824513", \
            "0.330364, 0.375767, 0.456962, 0.588763, 0.852952", \
            "0.369712, 0.415077, 0.496297, 0.628273, 0.892135", \
            "0.41878, 0.464143, 0.545458, 0.677508, 0.941343" \
          ) ;
        }
        fall_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0371147, 0.0838409, 0.182994, 0.353925, 0.698221", \
            "0.0371829, 0.0842009, 0.183246, 0.354124, 0.698593", \
            "0.0373023, 0.084239, 0.182994, 0.354356, 0.698235", \
            "0.0372862, 0.0840907, 0.182891, 0.353944, 0.698275", \
            "0.0373026, 0.0839814, 0.182907, 0.354269, 0.698281" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "CLK" ;
        rise_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.876625, 0.873864, 0.87291, 0.870426, 0.872608", \
            "0.899802, 0.897404, 0.897707, 0.902045, 0.902534", \
            "1.00662, 1.00404, 1.00512, 1.00849, 1.01192", \
            "1.27813, 1.27585, 1.2752, 1.27564, 1.27642", \
            "1.98583, 1.983, 1.9835, 1.98303, 1.9818" \
          ) ;
        }
        fall_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.854838, 0.851958, 0.85072, 0.849067, 0.850561", \
            "0.880715, 0.877892, 0.877709, 0.881964, 0.881226", \
            "0.981263, 0.978325, 0.979139, 0.98347, 0.984499", \
            "1.23663, 1.23386, 1.23488, 1.23805, 1.24077", \
            "1.9039, 1.90106, 1.89972, 1.90108, 1.90162" \
          ) ;
        }
      }
    }
  }

  cell (ixw_dff_fb) {
    area : 199.1808 ;
    /* The cell needs its clock: each leakage state is taken with the floating feedback nodes held where a write leaves them. */
    /* No leakage is given for !D & !CLK & !Q, !D & !CLK & Q, !D & CLK & Q, D & CLK & Q: ngspice found no DC operating point for them. */
    cell_leakage_power : 30.2288 ;
    leakage_power () {
      when : "!D & CLK & !Q" ;
      value : 26.3709 ;
    }
    leakage_power () {
      when : "D & !CLK & !Q" ;
      value : 32.856 ;
    }
    leakage_power () {
      when : "D & !CLK & Q" ;
      value : 21.9759 ;
    }
    leakage_power () {
      when : "D & CLK & !Q" ;
      value : 39.7124 ;
    }
    pg_pin (VDD) {
      pg_type : primary_power ;
      voltage_name : VDD ;
    }
    pg_pin (VSS) {
      pg_type : primary_ground ;
      voltage_name : VSS ;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK" ;
      next_state : "D" ;
    }
    pin (D) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.00616531 ;
      rise_capacitance : 0.00616531 ;
      fall_capacitance : 0.00612031 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.39703, 0.366232, 0.362081", \
            "0.475664, 0.436373, 0.441988", \
            "0.808784, 0.779259, 0.769756" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.368571, 0.355448, 0.348729", \
            "0.464154, 0.446148, 0.449195", \
            "0.862822, 0.854583, 0.850694" \
          ) ;
        }
      }
      timing () {
        related_pin : "CLK" ;
        timing_type : hold_rising ;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "-0.183499, -0.191735, -0.216896", \
            "-0.257202, -0.255673, -0.29445", \
            "-0.572916, -0.581607, -0.620384" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "-0.116333, -0.0925744, -0.0582424", \
            "-0.211431, -0.187672, -0.167014", \
            "-0.592299, -0.589471, -0.597" \
          ) ;
        }
      }
    }
    pin (CLK) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.013012 ;
      rise_capacitance : 0.0129003 ;
      fall_capacitance : 0.013012 ;
      clock : true ;
      timing () {
        related_pin : "CLK" ;
        timing_type : min_pulse_width ;
        rise_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("0.697175, 0.763275, 1.75") ;
        }
        fall_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("0.724714, 0.757294, 1.75") ;
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.33177") ;
        }
        fall_power (scalar) {
          values ("0.504724") ;
        }
      }
    }
    pin (Q) {
      direction : output ;
      function : "IQ" ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      max_capacitance : 0.2 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : rising_edge ;
        timing_sense : non_unate ;
        cell_rise (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.293855, 0.331907, 0.399333, 0.50825, 0.724164", \
            "0.308801, 0.347042, 0.414302, 0.522941, 0.738914", \
            "0.342199, 0.380467, 0.44762, 0.556288, 0.772298", \
            "0.391165, 0.429377, 0.496556, 0.605449, 0.821315", \
            "0.4604, 0.498699, 0.566082, 0.674737, 0.89079" \
          ) ;
        }
        rise_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0359371, 0.0772793, 0.165165, 0.316434, 0.621", \
            "0.0367079, 0.0774848, 0.165798, 0.316911, 0.620908", \
            "0.0362298, 0.0778322, 0.165805, 0.317145, 0.62105", \
            "0.0365502, 0.0775842, 0.16564, 0.316707, 0.621365", \
            "0.0361513, 0.0779591, 0.165728, 0.316948, 0.621093" \
          ) ;
        }
        cell_fall (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.312205, 0.357955, 0.43987, 0.572732, 0.837023", \
            "0.327386, 0.373103, 0.45487, 0.587588, 0.851892", \
            "0.357424, 0.403233, 0.485103, 0.61729, 0.881239", \
            "0.399781, 0.445601, 0.527477, 0.659926, 0.924072", \
            "0.454836, 0.500598, 0.582653, 0.71509, 0.979246" \
          ) ;
        }
        fall_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0382365, 0.0853145, 0.184615, 0.354936, 0.698866", \
            "0.0386161, 0.0856774, 0.184669, 0.355565, 0.699242", \
            "0.0383874, 0.0856674, 0.184882, 0.355628, 0.698933", \
            "0.0383084, 0.0853332, 0.184911, 0.355073, 0.698948", \
            "0.0384417, 0.0852857, 0.184976, 0.355433, 0.699261" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "CLK" ;
        rise_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "1.06677, 1.06199, 1.05882, 1.05965, 1.05793", \
            "1.0858, 1.08315, 1.08264, 1.08847, 1.0881", \
            "1.19326, 1.19052, 1.18854, 1.1944, 1.1961", \
            "1.46824, 1.46551, 1.46404, 1.46516, 1.46707", \
            "2.18922, 2.18622, 2.18602, 2.1842, 2.1861" \
          ) ;
        }
        fall_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "1.10346, 1.10101, 1.0988, 1.09887, 1.09834", \
            "1.12813, 1.12463, 1.12393, 1.12725, 1.12803", \
            "1.22674, 1.22319, 1.22444, 1.2246, 1.22766", \
            "1.48283, 1.47934, 1.47973, 1.48197, 1.48437", \
            "2.16549, 2.16221, 2.16228, 2.16125, 2.16145" \
          ) ;
        }
      }
    }
  }
}
