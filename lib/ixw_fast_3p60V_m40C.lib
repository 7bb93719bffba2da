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
    area : 131.04 ;
    cell_leakage_power : 26.3613 ;
    leakage_power () {
      when : "!D & !CLK & !Q" ;
      value : 39.5438 ;
    }
    leakage_power () {
      when : "!D & !CLK & Q" ;
      value : 26.4154 ;
    }
    leakage_power () {
      when : "!D & CLK & !Q" ;
      value : 21.8792 ;
    }
    leakage_power () {
      when : "!D & CLK & Q" ;
      value : 17.6075 ;
    }
    leakage_power () {
      when : "D & !CLK & !Q" ;
      value : 26.4145 ;
    }
    leakage_power () {
      when : "D & !CLK & Q" ;
      value : 13.0723 ;
    }
    leakage_power () {
      when : "D & CLK & !Q" ;
      value : 35.2218 ;
    }
    leakage_power () {
      when : "D & CLK & Q" ;
      value : 30.736 ;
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
      capacitance : 0.00617214 ;
      rise_capacitance : 0.00617214 ;
      fall_capacitance : 0.00609436 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.271484, 0.242188, 0.232422", \
            "0.349609, 0.320312, 0.310547", \
            "0.681641, 0.642578, 0.623047" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.203125, 0.173828, 0.115234", \
            "0.300781, 0.271484, 0.212891", \
            "0.691406, 0.662109, 0.613281" \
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
            "-0.191406, -0.181641, -0.191406", \
            "-0.259766, -0.25, -0.269531", \
            "-0.582031, -0.572266, -0.572266" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "-0.0839844, -0.0351562, 0.0332031", \
            "-0.181641, -0.142578, -0.0742188", \
            "-0.5625, -0.542969, -0.513672" \
          ) ;
        }
      }
    }
    pin (CLK) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.00623272 ;
      rise_capacitance : 0.00623272 ;
      fall_capacitance : 0.00623214 ;
      clock : true ;
      timing () {
        related_pin : "CLK" ;
        timing_type : min_pulse_width ;
        rise_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("0.181738, 0.4375, 1.75") ;
        }
        fall_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("0.275977, 0.4375, 1.75") ;
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.223505") ;
        }
        fall_power (scalar) {
          values ("0.302799") ;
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
            "0.334977, 0.377412, 0.445708, 0.553894, 0.769658", \
            "0.34978, 0.39237, 0.460668, 0.568846, 0.784581", \
            "0.387094, 0.429686, 0.497983, 0.606159, 0.821894", \
            "0.443537, 0.486013, 0.554267, 0.662459, 0.878185", \
            "0.523582, 0.566094, 0.634354, 0.742472, 0.95819" \
          ) ;
        }
        rise_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0448219, 0.0851943, 0.168735, 0.316997, 0.621345", \
            "0.0453365, 0.085443, 0.168768, 0.317068, 0.621364", \
            "0.0453868, 0.0854719, 0.168761, 0.317069, 0.621365", \
            "0.0452231, 0.0851958, 0.168811, 0.317056, 0.621346", \
            "0.0453959, 0.0856874, 0.168811, 0.317014, 0.62134" \
          ) ;
        }
        cell_fall (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.383038, 0.435408, 0.519868, 0.652056, 0.915393", \
            "0.397834, 0.450313, 0.534802, 0.66698, 0.930314", \
            "0.431406, 0.483837, 0.56835, 0.700523, 0.963857", \
            "0.479879, 0.532243, 0.616726, 0.748911, 1.01225", \
            "0.544961, 0.597311, 0.681828, 0.814023, 1.07736" \
          ) ;
        }
        fall_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.052117, 0.0997172, 0.192536, 0.357526, 0.699557", \
            "0.052863, 0.100075, 0.192651, 0.357579, 0.699561", \
            "0.0522977, 0.100073, 0.192639, 0.357531, 0.699555", \
            "0.0525168, 0.0998054, 0.192689, 0.357567, 0.699575", \
            "0.0527503, 0.0997954, 0.192679, 0.357599, 0.699594" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "CLK" ;
        rise_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.742637, 0.733118, 0.728255, 0.725944, 0.724914", \
            "0.753196, 0.743422, 0.73876, 0.736189, 0.735037", \
            "0.812106, 0.802202, 0.79722, 0.79502, 0.793613", \
            "0.965502, 0.955483, 0.950702, 0.948359, 0.946933", \
            "1.35408, 1.34472, 1.33966, 1.33725, 1.33585" \
          ) ;
        }
        fall_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.749156, 0.738076, 0.731257, 0.727999, 0.725342", \
            "0.759348, 0.748148, 0.741384, 0.737824, 0.735444", \
            "0.810032, 0.798509, 0.791932, 0.788404, 0.786071", \
            "0.943258, 0.931964, 0.925405, 0.921874, 0.919451", \
            "1.29183, 1.2803, 1.27374, 1.27018, 1.26776" \
          ) ;
        }
      }
    }
  }

  cell (ixw_dff_fb) {
    area : 172.9728 ;
    /* No leakage is given for !D & !CLK & Q, !D & CLK & !Q, D & !CLK & Q, D & CLK & !Q: the cell needs its clock, and their DC operating points lose the stored bit. */
    cell_leakage_power : 32.1295 ;
    leakage_power () {
      when : "!D & !CLK & !Q" ;
      value : 43.1156 ;
    }
    leakage_power () {
      when : "!D & CLK & Q" ;
      value : 21.1536 ;
    }
    leakage_power () {
      when : "D & !CLK & !Q" ;
      value : 29.941 ;
    }
    leakage_power () {
      when : "D & CLK & Q" ;
      value : 34.3078 ;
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
      capacitance : 0.00616883 ;
      rise_capacitance : 0.00616883 ;
      fall_capacitance : 0.00608389 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.349609, 0.320312, 0.320312", \
            "0.427734, 0.388672, 0.388672", \
            "0.759766, 0.720703, 0.710938" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.330078, 0.310547, 0.291016", \
            "0.427734, 0.408203, 0.388672", \
            "0.828125, 0.808594, 0.789062" \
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
            "-0.25, -0.230469, -0.269531", \
            "-0.318359, -0.308594, -0.337891", \
            "-0.650391, -0.630859, -0.650391" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "-0.142578, -0.103516, -0.0644531", \
            "-0.230469, -0.210938, -0.181641", \
            "-0.630859, -0.611328, -0.601562" \
          ) ;
        }
      }
    }
    pin (CLK) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.00623614 ;
      rise_capacitance : 0.00623614 ;
      fall_capacitance : 0.00623414 ;
      clock : true ;
      timing () {
        related_pin : "CLK" ;
        timing_type : min_pulse_width ;
        rise_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("0.511572, 0.53418, 1.75") ;
        }
        fall_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("0.40791, 0.453613, 1.75") ;
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.290296") ;
        }
        fall_power (scalar) {
          values ("0.378227") ;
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
            "0.485353, 0.537162, 0.612651, 0.722904, 0.938162", \
            "0.499639, 0.551573, 0.627065, 0.737322, 0.952565", \
            "0.53836, 0.590252, 0.665743, 0.775987, 0.99124", \
            "0.602643, 0.654583, 0.730081, 0.840331, 1.05556", \
            "0.700774, 0.752692, 0.828183, 0.938404, 1.15362" \
          ) ;
        }
        rise_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0602885, 0.103565, 0.183146, 0.324118, 0.623038", \
            "0.0602669, 0.10381, 0.183263, 0.324147, 0.623041", \
            "0.060498, 0.103701, 0.183274, 0.324178, 0.623052", \
            "0.0602618, 0.103905, 0.183334, 0.324113, 0.623028", \
            "0.0604556, 0.104016, 0.183442, 0.324138, 0.623036" \
          ) ;
        }
        cell_fall (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.654929, 0.723536, 0.82424, 0.964909, 1.22767", \
            "0.669329, 0.738074, 0.838788, 0.97946, 1.24222", \
            "0.705429, 0.774122, 0.874854, 1.01554, 1.2783", \
            "0.762143, 0.830933, 0.931626, 1.07229, 1.33504", \
            "0.85423, 0.923025, 1.02384, 1.16455, 1.42722" \
          ) ;
        }
        fall_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0890766, 0.145235, 0.236642, 0.387001, 0.710335", \
            "0.0891108, 0.145391, 0.236769, 0.387063, 0.710355", \
            "0.0889024, 0.145379, 0.236832, 0.387089, 0.710342", \
            "0.0893109, 0.145428, 0.236752, 0.387067, 0.710373", \
            "0.0900099, 0.146223, 0.237419, 0.387465, 0.710528" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "CLK" ;
        rise_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "1.07857, 1.06035, 1.0489, 1.04183, 1.03702", \
            "1.08649, 1.06808, 1.05684, 1.04955, 1.04465", \
            "1.1404, 1.12233, 1.11075, 1.10376, 1.09861", \
            "1.29948, 1.28128, 1.26979, 1.26268, 1.25748", \
            "1.70949, 1.69126, 1.67961, 1.67237, 1.66712" \
          ) ;
        }
        fall_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "1.15556, 1.1289, 1.10561, 1.08928, 1.07523", \
            "1.16404, 1.13736, 1.1141, 1.09749, 1.08369", \
            "1.21171, 1.18472, 1.16165, 1.14503, 1.13127", \
            "1.34586, 1.31888, 1.29576, 1.27907, 1.26517", \
            "1.71233, 1.6852, 1.66166, 1.64461, 1.63034" \
          ) ;
        }
      }
    }
  }
}
