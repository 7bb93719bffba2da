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
      capacitance : 0.00617786 ;
      rise_capacitance : 0.00617786 ;
      fall_capacitance : 0.00609439 ;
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
            "0.212891, 0.183594, 0.115234", \
            "0.310547, 0.28125, 0.212891", \
            "0.701172, 0.671875, 0.613281" \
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
            "-0.1875, -0.179688, -0.195312", \
            "-0.265625, -0.257812, -0.265625", \
            "-0.578125, -0.570312, -0.578125" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "-0.09375, -0.0546875, 0.015625", \
            "-0.195312, -0.164062, -0.101562", \
            "-0.585938, -0.5625, -0.539062" \
          ) ;
        }
      }
    }
    pin (CLK) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.00621114 ;
      rise_capacitance : 0.00621114 ;
      fall_capacitance : 0.00621078 ;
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
          values ("0.266553, 0.4375, 1.75") ;
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.237237") ;
        }
        fall_power (scalar) {
          values ("0.294159") ;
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
            "0.334755, 0.377084, 0.445299, 0.553476, 0.769242", \
            "0.349558, 0.392051, 0.460274, 0.568433, 0.784175", \
            "0.387075, 0.429564, 0.497784, 0.605943, 0.821684", \
            "0.444155, 0.48651, 0.554682, 0.662861, 0.878592", \
            "0.525388, 0.567836, 0.636023, 0.744109, 0.959843" \
          ) ;
        }
        rise_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0446367, 0.0850091, 0.168596, 0.316947, 0.621337", \
            "0.0452152, 0.0852888, 0.168611, 0.317014, 0.621357", \
            "0.0452163, 0.085291, 0.168613, 0.317014, 0.621357", \
            "0.0451263, 0.0850212, 0.168674, 0.316995, 0.621332", \
            "0.0455492, 0.0855676, 0.168669, 0.316973, 0.62134" \
          ) ;
        }
        cell_fall (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.383738, 0.435941, 0.520281, 0.652433, 0.915784", \
            "0.398522, 0.45086, 0.535216, 0.66736, 0.930706", \
            "0.432208, 0.484525, 0.568912, 0.701049, 0.964395", \
            "0.481235, 0.53336, 0.617727, 0.749879, 1.01323", \
            "0.547031, 0.599322, 0.683727, 0.815881, 1.07923" \
          ) ;
        }
        fall_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0518733, 0.0993753, 0.192309, 0.357404, 0.699534", \
            "0.0526883, 0.0997548, 0.192421, 0.357463, 0.699541", \
            "0.0522302, 0.0998233, 0.192393, 0.357426, 0.699528", \
            "0.0522293, 0.099345, 0.192435, 0.35745, 0.699553", \
            "0.052206, 0.0997623, 0.19243, 0.357461, 0.699562" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "CLK" ;
        rise_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.739969, 0.730526, 0.725731, 0.72347, 0.72248", \
            "0.750478, 0.740772, 0.736178, 0.733651, 0.732532", \
            "0.809384, 0.799556, 0.794639, 0.79249, 0.791114", \
            "0.963436, 0.95351, 0.948798, 0.946519, 0.945101", \
            "1.354, 1.34453, 1.33952, 1.33716, 1.33582" \
          ) ;
        }
        fall_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.762628, 0.751673, 0.744919, 0.74173, 0.739112", \
            "0.772776, 0.761681, 0.754992, 0.751489, 0.74916", \
            "0.823223, 0.811782, 0.805295, 0.801842, 0.799546", \
            "0.956675, 0.945497, 0.939031, 0.935557, 0.933181", \
            "1.30598, 1.2946, 1.28807, 1.28457, 1.28219" \
          ) ;
        }
      }
    }
  }
}
