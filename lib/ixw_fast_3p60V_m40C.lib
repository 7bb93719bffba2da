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
      value : 44.046 ;
    }
    leakage_power () {
      when : "!D & !CLK & Q" ;
      value : 35.3217 ;
    }
    leakage_power () {
      when : "!D & CLK & !Q" ;
      value : 26.3823 ;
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
      value : 39.7246 ;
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
      capacitance : 0.00616661 ;
      rise_capacitance : 0.00616661 ;
      fall_capacitance : 0.00607892 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.291016, 0.261719, 0.251953", \
            "0.369141, 0.339844, 0.330078", \
            "0.701172, 0.671875, 0.652344" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.261719, 0.232422, 0.193359", \
            "0.349609, 0.330078, 0.291016", \
            "0.740234, 0.710938, 0.681641" \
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
            "-0.113281, -0.132812, -0.162109", \
            "-0.191406, -0.210938, -0.240234", \
            "-0.474609, -0.503906, -0.552734" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "-0.103516, -0.0839844, -0.0449219", \
            "-0.201172, -0.181641, -0.162109", \
            "-0.582031, -0.572266, -0.582031" \
          ) ;
        }
      }
    }
    pin (CLK) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.0132103 ;
      rise_capacitance : 0.013209 ;
      fall_capacitance : 0.0132103 ;
      clock : true ;
      timing () {
        related_pin : "CLK" ;
        timing_type : min_pulse_width ;
        rise_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("0.153467, 0.4375, 1.75") ;
        }
        fall_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("0.2854, 0.4375, 1.75") ;
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.276543") ;
        }
        fall_power (scalar) {
          values ("0.452513") ;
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
            "0.23879, 0.273112, 0.33833, 0.446497, 0.66259", \
            "0.253972, 0.28831, 0.353492, 0.461706, 0.677812", \
            "0.285723, 0.320054, 0.385231, 0.493455, 0.709546", \
            "0.33145, 0.365773, 0.430953, 0.539121, 0.755203", \
            "0.394787, 0.429023, 0.494183, 0.602309, 0.818422" \
          ) ;
        }
        rise_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0301803, 0.0711955, 0.161252, 0.313649, 0.619277", \
            "0.030536, 0.0714665, 0.161315, 0.313676, 0.619293", \
            "0.0306369, 0.0713905, 0.161291, 0.313689, 0.619272", \
            "0.0303195, 0.0711541, 0.161295, 0.313704, 0.619276", \
            "0.0306141, 0.0710938, 0.161314, 0.31371, 0.619307" \
          ) ;
        }
        cell_fall (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.24503, 0.286505, 0.366184, 0.498513, 0.762899", \
            "0.260153, 0.30166, 0.381303, 0.513598, 0.77798", \
            "0.288752, 0.330251, 0.409878, 0.542208, 0.806596", \
            "0.328134, 0.369713, 0.449368, 0.581666, 0.846056", \
            "0.377764, 0.419351, 0.49901, 0.631324, 0.895714" \
          ) ;
        }
        fall_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.031183, 0.0784738, 0.180261, 0.352414, 0.697279", \
            "0.0316466, 0.078662, 0.180369, 0.35246, 0.697307", \
            "0.0317028, 0.0786778, 0.180367, 0.352459, 0.697308", \
            "0.0316383, 0.0786223, 0.180302, 0.352419, 0.697277", \
            "0.0315926, 0.0785907, 0.180357, 0.352446, 0.697273" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "CLK" ;
        rise_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.847861, 0.846637, 0.846961, 0.847332, 0.848498", \
            "0.873342, 0.871564, 0.872035, 0.872269, 0.87304", \
            "0.981396, 0.979816, 0.980003, 0.980669, 0.981605", \
            "1.25704, 1.25523, 1.25575, 1.25639, 1.25647", \
            "1.97077, 1.96855, 1.96876, 1.96961, 1.97003" \
          ) ;
        }
        fall_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.828029, 0.828605, 0.828266, 0.829357, 0.829044", \
            "0.854284, 0.853592, 0.853632, 0.854021, 0.854359", \
            "0.954835, 0.95387, 0.954342, 0.954857, 0.955321", \
            "1.21049, 1.21, 1.21064, 1.21118, 1.21157", \
            "1.87767, 1.8777, 1.87789, 1.87842, 1.87879" \
          ) ;
        }
      }
    }
  }

  cell (ixw_dff_fb) {
    area : 193.9392 ;
    /* The cell needs its clock: each leakage state is taken with the floating feedback nodes held where a write leaves them. */
    /* No leakage is given for !D & !CLK & !Q, !D & !CLK & Q, !D & CLK & Q, D & CLK & Q: ngspice found no DC operating point for them. */
    cell_leakage_power : 30.2496 ;
    leakage_power () {
      when : "!D & CLK & !Q" ;
      value : 26.3937 ;
    }
    leakage_power () {
      when : "D & !CLK & !Q" ;
      value : 32.8807 ;
    }
    leakage_power () {
      when : "D & !CLK & Q" ;
      value : 21.9884 ;
    }
    leakage_power () {
      when : "D & CLK & !Q" ;
      value : 39.7355 ;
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
      capacitance : 0.00617056 ;
      rise_capacitance : 0.00617056 ;
      fall_capacitance : 0.00608608 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.398438, 0.369141, 0.369141", \
            "0.476562, 0.447266, 0.4375", \
            "0.808594, 0.779297, 0.769531" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.369141, 0.359375, 0.349609", \
            "0.466797, 0.447266, 0.447266", \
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
            "-0.152344, -0.162109, -0.201172", \
            "-0.230469, -0.240234, -0.279297", \
            "-0.533203, -0.552734, -0.601562" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "-0.09375, -0.0644531, -0.0351562", \
            "-0.191406, -0.171875, -0.142578", \
            "-0.572266, -0.572266, -0.572266" \
          ) ;
        }
      }
    }
    pin (CLK) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.0130229 ;
      rise_capacitance : 0.0130229 ;
      fall_capacitance : 0.0129189 ;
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
          values ("0.72832, 0.759766, 1.75") ;
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.331175") ;
        }
        fall_power (scalar) {
          values ("0.504414") ;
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
            "0.258219, 0.29318, 0.358678, 0.46701, 0.683133", \
            "0.273289, 0.308326, 0.373756, 0.482151, 0.698262", \
            "0.307033, 0.342131, 0.407549, 0.515861, 0.731991", \
            "0.35669, 0.391781, 0.457151, 0.565497, 0.7816", \
            "0.427066, 0.462055, 0.527413, 0.63576, 0.851888" \
          ) ;
        }
        rise_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0323152, 0.0725186, 0.162114, 0.314226, 0.619591", \
            "0.0324957, 0.072831, 0.162174, 0.314279, 0.6196", \
            "0.032252, 0.0728282, 0.162103, 0.3143, 0.619636", \
            "0.0319877, 0.0729484, 0.162179, 0.314232, 0.619601", \
            "0.0323132, 0.0725783, 0.162136, 0.314311, 0.619631" \
          ) ;
        }
        cell_fall (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.27121, 0.313208, 0.393076, 0.525555, 0.790009", \
            "0.286268, 0.328364, 0.408217, 0.540671, 0.805102", \
            "0.316404, 0.358379, 0.438202, 0.570683, 0.835122", \
            "0.35855, 0.400625, 0.480471, 0.612938, 0.877379", \
            "0.413988, 0.456053, 0.535897, 0.66839, 0.932843" \
          ) ;
        }
        fall_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0327923, 0.0794939, 0.181026, 0.352989, 0.697641", \
            "0.0329944, 0.0796959, 0.181039, 0.35299, 0.697655", \
            "0.0330301, 0.0797091, 0.181104, 0.353033, 0.697661", \
            "0.0327419, 0.0796912, 0.181109, 0.353037, 0.697664", \
            "0.033071, 0.0797741, 0.181133, 0.353066, 0.697651" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "CLK" ;
        rise_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "1.0442, 1.04289, 1.04291, 1.0435, 1.04486", \
            "1.06782, 1.06543, 1.06573, 1.06617, 1.06783", \
            "1.17589, 1.17438, 1.17418, 1.1753, 1.17662", \
            "1.45519, 1.45317, 1.45328, 1.45372, 1.45512", \
            "2.18188, 2.18021, 2.18005, 2.18051, 2.18164" \
          ) ;
        }
        fall_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "1.08153, 1.0805, 1.08023, 1.08129, 1.08131", \
            "1.10538, 1.10433, 1.10438, 1.10471, 1.10504", \
            "1.20463, 1.20288, 1.20306, 1.20369, 1.20415", \
            "1.46069, 1.45963, 1.45956, 1.46007, 1.46055", \
            "2.14644, 2.14482, 2.1453, 2.14578, 2.14616" \
          ) ;
        }
      }
    }
  }
}
