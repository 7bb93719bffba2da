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
      value : 44.0464 ;
    }
    leakage_power () {
      when : "!D & !CLK & Q" ;
      value : 35.3222 ;
    }
    leakage_power () {
      when : "!D & CLK & !Q" ;
      value : 26.3818 ;
    }
    leakage_power () {
      when : "!D & CLK & Q" ;
      value : 26.5143 ;
    }
    leakage_power () {
      when : "D & !CLK & !Q" ;
      value : 30.917 ;
    }
    leakage_power () {
      when : "D & !CLK & Q" ;
      value : 21.979 ;
    }
    leakage_power () {
      when : "D & CLK & !Q" ;
      value : 39.7243 ;
    }
    leakage_power () {
      when : "D & CLK & Q" ;
      value : 39.6427 ;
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
      capacitance : 0.00619433 ;
      rise_capacitance : 0.00619433 ;
      fall_capacitance : 0.00609431 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.300781, 0.271484, 0.261719", \
            "0.378906, 0.349609, 0.339844", \
            "0.710938, 0.681641, 0.662109" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.251953, 0.222656, 0.183594", \
            "0.349609, 0.320312, 0.28125", \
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
            "-0.132812, -0.142578, -0.181641", \
            "-0.210938, -0.220703, -0.25", \
            "-0.494141, -0.523438, -0.572266" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "-0.09375, -0.0644531, -0.0253906", \
            "-0.191406, -0.171875, -0.142578", \
            "-0.5625, -0.552734, -0.5625" \
          ) ;
        }
      }
    }
    pin (CLK) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.0127267 ;
      rise_capacitance : 0.0126721 ;
      fall_capacitance : 0.0127267 ;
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
          values ("0.275977, 0.4375, 1.75") ;
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.257633") ;
        }
        fall_power (scalar) {
          values ("0.413935") ;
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
            "0.231343, 0.265589, 0.330762, 0.438943, 0.655037", \
            "0.246489, 0.28085, 0.345946, 0.454117, 0.670233", \
            "0.276882, 0.311151, 0.376341, 0.484499, 0.700633", \
            "0.319693, 0.353854, 0.419074, 0.527233, 0.743319", \
            "0.376699, 0.410917, 0.475974, 0.584189, 0.800306" \
          ) ;
        }
        rise_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0302602, 0.0709318, 0.161163, 0.313673, 0.619275", \
            "0.029864, 0.0714076, 0.161277, 0.313678, 0.619312", \
            "0.0300204, 0.0710249, 0.161263, 0.3137, 0.619315", \
            "0.0302227, 0.0708417, 0.161156, 0.313674, 0.619269", \
            "0.0301274, 0.0713881, 0.161235, 0.313675, 0.619291" \
          ) ;
        }
        cell_fall (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.237952, 0.279432, 0.359148, 0.491478, 0.755867", \
            "0.252823, 0.294409, 0.374102, 0.506408, 0.770795", \
            "0.280388, 0.321896, 0.401623, 0.533963, 0.798371", \
            "0.317824, 0.359358, 0.438999, 0.571327, 0.835718", \
            "0.363314, 0.404903, 0.484613, 0.616921, 0.881313" \
          ) ;
        }
        fall_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0310968, 0.0783923, 0.180242, 0.352421, 0.69729", \
            "0.0315364, 0.0785368, 0.18034, 0.352439, 0.697291", \
            "0.0308989, 0.0784186, 0.180283, 0.352431, 0.697308", \
            "0.0314087, 0.0786325, 0.180353, 0.352449, 0.697297", \
            "0.0315188, 0.07852, 0.180334, 0.352431, 0.697276" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "CLK" ;
        rise_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.804038, 0.802922, 0.803606, 0.804049, 0.804528", \
            "0.831974, 0.82989, 0.83061, 0.830758, 0.831895", \
            "0.940594, 0.939053, 0.939719, 0.940464, 0.940871", \
            "1.21312, 1.2113, 1.21197, 1.21227, 1.21298", \
            "1.91619, 1.91438, 1.91452, 1.91536, 1.91581" \
          ) ;
        }
        fall_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.804668, 0.804661, 0.804694, 0.805572, 0.805504", \
            "0.830534, 0.830444, 0.830531, 0.831017, 0.831341", \
            "0.933102, 0.932191, 0.932483, 0.932994, 0.933538", \
            "1.18864, 1.18818, 1.18871, 1.18916, 1.1895", \
            "1.85358, 1.85328, 1.85346, 1.85416, 1.8546" \
          ) ;
        }
      }
    }
  }

  cell (ixw_dff_fb) {
    area : 188.6976 ;
    /* The cell needs its clock: each leakage state is taken with the floating feedback nodes held where a write leaves them. */
    /* No leakage is given for !D & !CLK & !Q, !D & !CLK & Q, !D & CLK & Q, D & CLK & Q: ngspice found no DC operating point for them. */
    cell_leakage_power : 30.2488 ;
    leakage_power () {
      when : "!D & CLK & !Q" ;
      value : 26.3935 ;
    }
    leakage_power () {
      when : "D & !CLK & !Q" ;
      value : 32.8765 ;
    }
    leakage_power () {
      when : "D & !CLK & Q" ;
      value : 21.9891 ;
    }
    leakage_power () {
      when : "D & CLK & !Q" ;
      value : 39.7363 ;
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
      capacitance : 0.00616161 ;
      rise_capacitance : 0.00616161 ;
      fall_capacitance : 0.00608378 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.408203, 0.369141, 0.359375", \
            "0.486328, 0.447266, 0.4375", \
            "0.818359, 0.779297, 0.769531" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.369141, 0.359375, 0.359375", \
            "0.466797, 0.457031, 0.457031", \
            "0.867188, 0.857422, 0.857422" \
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
            "-0.181641, -0.191406, -0.220703", \
            "-0.259766, -0.269531, -0.298828", \
            "-0.582031, -0.591797, -0.621094" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "-0.103516, -0.0839844, -0.0449219", \
            "-0.201172, -0.181641, -0.162109", \
            "-0.582031, -0.582031, -0.591797" \
          ) ;
        }
      }
    }
    pin (CLK) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.0129762 ;
      rise_capacitance : 0.0129762 ;
      fall_capacitance : 0.0129345 ;
      clock : true ;
      timing () {
        related_pin : "CLK" ;
        timing_type : min_pulse_width ;
        rise_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("0.72832, 0.791992, 1.75") ;
        }
        fall_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("0.72832, 0.759766, 1.75") ;
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.323115") ;
        }
        fall_power (scalar) {
          values ("0.492469") ;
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
            "0.25027, 0.285303, 0.350852, 0.459244, 0.675387", \
            "0.265459, 0.300608, 0.366123, 0.474478, 0.690628", \
            "0.298861, 0.333937, 0.399439, 0.507876, 0.724015", \
            "0.347487, 0.382568, 0.448081, 0.556428, 0.772588", \
            "0.415412, 0.450466, 0.515931, 0.624359, 0.840506" \
          ) ;
        }
        rise_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0320123, 0.0724995, 0.162164, 0.31434, 0.619642", \
            "0.0323135, 0.0728236, 0.162282, 0.314361, 0.619671", \
            "0.0323917, 0.0727183, 0.162227, 0.31437, 0.61965", \
            "0.0325978, 0.0726524, 0.162269, 0.314373, 0.619676", \
            "0.0325268, 0.0727975, 0.162292, 0.314411, 0.61967" \
          ) ;
        }
        cell_fall (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.263426, 0.305454, 0.385325, 0.51782, 0.782311", \
            "0.278578, 0.320592, 0.400414, 0.532916, 0.797389", \
            "0.308233, 0.350328, 0.430175, 0.56265, 0.827131", \
            "0.34978, 0.391878, 0.471726, 0.604204, 0.868679", \
            "0.403347, 0.445505, 0.525358, 0.657858, 0.92235" \
          ) ;
        }
        fall_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0327151, 0.0794351, 0.181029, 0.353011, 0.697686", \
            "0.0328714, 0.0796428, 0.181084, 0.353055, 0.697707", \
            "0.0327638, 0.0796782, 0.180984, 0.352996, 0.69768", \
            "0.0327313, 0.0796776, 0.180992, 0.353013, 0.697694", \
            "0.0330569, 0.079718, 0.181099, 0.353073, 0.697715" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "CLK" ;
        rise_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "1.04837, 1.04721, 1.04739, 1.04799, 1.04969", \
            "1.07185, 1.07023, 1.07059, 1.07115, 1.07269", \
            "1.18164, 1.18038, 1.18023, 1.18098, 1.18228", \
            "1.46148, 1.45968, 1.45938, 1.46006, 1.46102", \
            "2.18838, 2.18663, 2.1864, 2.18684, 2.18804" \
          ) ;
        }
        fall_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "1.08915, 1.08862, 1.08851, 1.08957, 1.08953", \
            "1.11289, 1.11221, 1.11211, 1.11249, 1.11306", \
            "1.21243, 1.21095, 1.21146, 1.21191, 1.21253", \
            "1.46895, 1.46769, 1.46822, 1.46859, 1.46899", \
            "2.15298, 2.15177, 2.15202, 2.15292, 2.1533" \
          ) ;
        }
      }
    }
  }
}
