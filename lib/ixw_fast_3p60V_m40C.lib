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
      capacitance : 0.00598944 ;
      rise_capacitance : 0.00598944 ;
      fall_capacitance : 0.00598856 ;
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
            "0.102845, 0.116844, 0.143946, 0.194795, 0.330099", \
            "0.117668, 0.131639, 0.158627, 0.209333, 0.344565", \
            "0.151152, 0.166132, 0.193887, 0.244435, 0.378851", \
            "0.196648, 0.214015, 0.244836, 0.297056, 0.430615", \
            "0.254904, 0.27618, 0.313316, 0.371841, 0.5083" \
          ) ;
        }
        rise_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.06, 0.15, 0.4") ;
          values ( \
            "0.0237958, 0.0351647, 0.0623044, 0.125852, 0.314155", \
            "0.0239121, 0.0353024, 0.0624388, 0.125917, 0.314161", \
            "0.028456, 0.0397478, 0.0659193, 0.127433, 0.314292", \
            "0.0369935, 0.0494808, 0.0753156, 0.133376, 0.31588", \
            "0.0526279, 0.0676328, 0.095491, 0.151361, 0.32605" \
          ) ;
        }
        cell_fall (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.06, 0.15, 0.4") ;
          values ( \
            "0.0936889, 0.108992, 0.140646, 0.201961, 0.367214", \
            "0.114246, 0.12944, 0.160835, 0.221935, 0.387096", \
            "0.159663, 0.175538, 0.207388, 0.26789, 0.431987", \
            "0.232584, 0.250437, 0.284795, 0.346604, 0.50917", \
            "0.357916, 0.37926, 0.419062, 0.486977, 0.652296" \
          ) ;
        }
        fall_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.06, 0.15, 0.4") ;
          values ( \
            "0.0219683, 0.035258, 0.0663457, 0.138749, 0.351874", \
            "0.0221173, 0.0354729, 0.066555, 0.138839, 0.351882", \
            "0.0269546, 0.0401891, 0.0702082, 0.140258, 0.351975", \
            "0.0360552, 0.0503491, 0.0803728, 0.146773, 0.353364", \
            "0.0526838, 0.0696338, 0.102006, 0.167024, 0.364903" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.06, 0.15, 0.4") ;
          values ( \
            "0.278468, 0.253818, 0.236347, 0.228611, 0.22554", \
            "0.290483, 0.2655, 0.246571, 0.237046, 0.23328", \
            "0.3712, 0.339782, 0.309715, 0.289087, 0.275868", \
            "0.564314, 0.522648, 0.47281, 0.433768, 0.400176", \
            "1.02888, 0.976892, 0.89374, 0.822719, 0.750168" \
          ) ;
        }
        fall_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.06, 0.15, 0.4") ;
          values ( \
            "0.330005, 0.313937, 0.302972, 0.29875, 0.297202", \
            "0.344146, 0.327096, 0.313588, 0.307304, 0.305145", \
            "0.424804, 0.400784, 0.375768, 0.357835, 0.346906", \
            "0.616831, 0.582264, 0.539489, 0.501448, 0.469472", \
            "1.07907, 1.03263, 0.962284, 0.892102, 0.818316" \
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
    area : 146.7648 ;
    cell_leakage_power : 33.066 ;
    leakage_power () {
      when : "!D & !CLK & !Q" ;
      value : 44.0462 ;
    }
    leakage_power () {
      when : "!D & !CLK & Q" ;
      value : 35.3219 ;
    }
    leakage_power () {
      when : "!D & CLK & !Q" ;
      value : 26.3821 ;
    }
    leakage_power () {
      when : "!D & CLK & Q" ;
      value : 26.5145 ;
    }
    leakage_power () {
      when : "D & !CLK & !Q" ;
      value : 30.9169 ;
    }
    leakage_power () {
      when : "D & !CLK & Q" ;
      value : 21.9788 ;
    }
    leakage_power () {
      when : "D & CLK & !Q" ;
      value : 39.7247 ;
    }
    leakage_power () {
      when : "D & CLK & Q" ;
      value : 39.643 ;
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
      capacitance : 0.00616589 ;
      rise_capacitance : 0.00616589 ;
      fall_capacitance : 0.00608792 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.300781, 0.271484, 0.261719", \
            "0.378906, 0.339844, 0.330078", \
            "0.710938, 0.671875, 0.662109" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.251953, 0.222656, 0.183594", \
            "0.339844, 0.320312, 0.28125", \
            "0.730469, 0.710938, 0.681641" \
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
            "-0.132812, -0.142578, -0.171875", \
            "-0.201172, -0.210938, -0.25", \
            "-0.494141, -0.523438, -0.5625" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "-0.0839844, -0.0546875, -0.015625", \
            "-0.181641, -0.162109, -0.132812", \
            "-0.552734, -0.552734, -0.552734" \
          ) ;
        }
      }
    }
    pin (CLK) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.0127163 ;
      rise_capacitance : 0.0127163 ;
      fall_capacitance : 0.0126854 ;
      clock : true ;
      timing () {
        related_pin : "CLK" ;
        timing_type : min_pulse_width ;
        rise_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("0.144043, 0.4375, 1.75") ;
        }
        fall_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("0.2854, 0.4375, 1.75") ;
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.256766") ;
        }
        fall_power (scalar) {
          values ("0.438257") ;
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
            "0.236234, 0.270596, 0.335735, 0.443939, 0.660044", \
            "0.251413, 0.285666, 0.350919, 0.459097, 0.675194", \
            "0.282295, 0.316551, 0.381805, 0.489982, 0.706085", \
            "0.326186, 0.360439, 0.425641, 0.533831, 0.749956", \
            "0.38585, 0.420021, 0.485229, 0.593375, 0.809487" \
          ) ;
        }
        rise_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0302255, 0.0713368, 0.16118, 0.3137, 0.619291", \
            "0.0305817, 0.0713931, 0.161167, 0.313731, 0.619297", \
            "0.0305567, 0.0713922, 0.161168, 0.313734, 0.6193", \
            "0.0304501, 0.0713241, 0.161214, 0.313736, 0.61931", \
            "0.0306272, 0.0713902, 0.161158, 0.313737, 0.619295" \
          ) ;
        }
        cell_fall (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.240582, 0.282116, 0.361853, 0.494177, 0.758562", \
            "0.255615, 0.297198, 0.376876, 0.509171, 0.773556", \
            "0.283605, 0.325162, 0.404886, 0.537193, 0.801587", \
            "0.321763, 0.363248, 0.442916, 0.575242, 0.839637", \
            "0.368673, 0.410166, 0.489785, 0.62212, 0.886508" \
          ) ;
        }
        fall_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.030947, 0.078245, 0.180219, 0.352421, 0.697289", \
            "0.031637, 0.0785507, 0.180322, 0.35243, 0.697285", \
            "0.0315712, 0.0785542, 0.180304, 0.352412, 0.697275", \
            "0.0311203, 0.0784187, 0.180347, 0.352455, 0.69731", \
            "0.0316125, 0.0786241, 0.180353, 0.352455, 0.69728" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "CLK" ;
        rise_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.83732, 0.836662, 0.837187, 0.837655, 0.83822", \
            "0.864324, 0.862294, 0.862661, 0.862967, 0.86368", \
            "0.972526, 0.970848, 0.970873, 0.97195, 0.972623", \
            "1.24531, 1.24336, 1.24396, 1.24437, 1.2451", \
            "1.95196, 1.94982, 1.94985, 1.95024, 1.95106" \
          ) ;
        }
        fall_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.805313, 0.80536, 0.805021, 0.805943, 0.805799", \
            "0.831215, 0.831294, 0.831236, 0.831643, 0.831956", \
            "0.933041, 0.932008, 0.932504, 0.933127, 0.933718", \
            "1.18826, 1.18725, 1.18765, 1.18829, 1.18844", \
            "1.85149, 1.85108, 1.85099, 1.8515, 1.85188" \
          ) ;
        }
      }
    }
  }

  cell (ixw_dff_fb) {
    area : 193.9392 ;
    /* The cell needs its clock: each leakage state is taken with the floating feedback nodes held where a write leaves them. */
    /* No leakage is given for !D & !CLK & !Q, !D & !CLK & Q, !D & CLK & Q, D & CLK & Q: ngspice found no DC operating point for them. */
    cell_leakage_power : 30.2495 ;
    leakage_power () {
      when : "!D & CLK & !Q" ;
      value : 26.3938 ;
    }
    leakage_power () {
      when : "D & !CLK & !Q" ;
      value : 32.8806 ;
    }
    leakage_power () {
      when : "D & !CLK & Q" ;
      value : 21.9885 ;
    }
    leakage_power () {
      when : "D & CLK & !Q" ;
      value : 39.7353 ;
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
      capacitance : 0.00617006 ;
      rise_capacitance : 0.00617006 ;
      fall_capacitance : 0.00608611 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.408203, 0.369141, 0.369141", \
            "0.486328, 0.447266, 0.4375", \
            "0.818359, 0.779297, 0.769531" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.369141, 0.359375, 0.349609", \
            "0.466797, 0.447266, 0.447266", \
            "0.867188, 0.847656, 0.857422" \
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
            "-0.171875, -0.181641, -0.220703", \
            "-0.25, -0.259766, -0.298828", \
            "-0.5625, -0.582031, -0.621094" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "-0.113281, -0.09375, -0.0449219", \
            "-0.210938, -0.181641, -0.162109", \
            "-0.591797, -0.582031, -0.591797" \
          ) ;
        }
      }
    }
    pin (CLK) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.0129756 ;
      rise_capacitance : 0.0129756 ;
      fall_capacitance : 0.012934 ;
      clock : true ;
      timing () {
        related_pin : "CLK" ;
        timing_type : min_pulse_width ;
        rise_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("0.690625, 0.759766, 1.75") ;
        }
        fall_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("0.718896, 0.751709, 1.75") ;
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.319956") ;
        }
        fall_power (scalar) {
          values ("0.493654") ;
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
            "0.256732, 0.291672, 0.357131, 0.465461, 0.681594", \
            "0.271773, 0.306864, 0.372299, 0.480603, 0.696729", \
            "0.305023, 0.340085, 0.405525, 0.513819, 0.729951", \
            "0.35356, 0.388547, 0.453954, 0.562322, 0.778439", \
            "0.42161, 0.456621, 0.521995, 0.630277, 0.846408" \
          ) ;
        }
        rise_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0324045, 0.0726263, 0.162107, 0.314221, 0.619601", \
            "0.0323513, 0.0727912, 0.162191, 0.314263, 0.619624", \
            "0.0324382, 0.0726965, 0.162174, 0.314271, 0.619627", \
            "0.0324643, 0.0727255, 0.162082, 0.314283, 0.619617", \
            "0.0325168, 0.0727294, 0.162186, 0.31428, 0.619633" \
          ) ;
        }
        cell_fall (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.268742, 0.310684, 0.390545, 0.523033, 0.787483", \
            "0.283856, 0.325878, 0.405705, 0.538181, 0.802622", \
            "0.313509, 0.355529, 0.435358, 0.567829, 0.832273", \
            "0.354945, 0.396987, 0.476818, 0.609288, 0.873731", \
            "0.408759, 0.450777, 0.53061, 0.663115, 0.927561" \
          ) ;
        }
        fall_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0327296, 0.0795984, 0.180972, 0.352994, 0.697637", \
            "0.0326482, 0.0795506, 0.18107, 0.353015, 0.697656", \
            "0.0331005, 0.079771, 0.181113, 0.353032, 0.697654", \
            "0.0331185, 0.079774, 0.18111, 0.353034, 0.697655", \
            "0.032873, 0.0796483, 0.181105, 0.353059, 0.697683" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "CLK" ;
        rise_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "1.03159, 1.03032, 1.03035, 1.03089, 1.03234", \
            "1.05565, 1.05389, 1.05408, 1.05459, 1.05606", \
            "1.16439, 1.16244, 1.16209, 1.16312, 1.16446", \
            "1.44107, 1.43922, 1.43927, 1.43997, 1.44086", \
            "2.1641, 2.16169, 2.16128, 2.16207, 2.16335" \
          ) ;
        }
        fall_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "1.06769, 1.06692, 1.06655, 1.06758, 1.06758", \
            "1.09194, 1.09074, 1.09089, 1.0916, 1.09222", \
            "1.19157, 1.18986, 1.19013, 1.19072, 1.19129", \
            "1.4481, 1.44654, 1.44686, 1.44731, 1.44775", \
            "2.13042, 2.12935, 2.12985, 2.13008, 2.13053" \
          ) ;
        }
      }
    }
  }
}
