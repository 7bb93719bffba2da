/* ixw_typ_3p30V_25C.lib, written by ixw-char from the sign-off's extracted netlists; do not edit */
library (ixw_typ_3p30V_25C) {
  comment : "ixw thick-oxide cells, sg13_hv devices, typ_3p30V_25C" ;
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
  nom_voltage : 3.3 ;
  nom_temperature : 25 ;
  operating_conditions (typ_3p30V_25C) {
    process : 1 ;
    voltage : 3.3 ;
    temperature : 25 ;
  }
  default_operating_conditions : typ_3p30V_25C ;
  voltage_map (VDD, 3.3) ;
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
    cell_leakage_power : 3.34856 ;
    leakage_power () {
      when : "!A" ;
      value : 4.26815 ;
    }
    leakage_power () {
      when : "A" ;
      value : 2.42896 ;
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
      capacitance : 0.00570761 ;
      rise_capacitance : 0.00570761 ;
      fall_capacitance : 0.00570612 ;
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
            "0.128865, 0.148447, 0.187358, 0.261242, 0.458289", \
            "0.14469, 0.164252, 0.203073, 0.276883, 0.473938", \
            "0.185034, 0.205116, 0.243997, 0.317305, 0.513872", \
            "0.24301, 0.265734, 0.307992, 0.382702, 0.578571", \
            "0.324048, 0.3513, 0.400237, 0.481115, 0.678112" \
          ) ;
        }
        rise_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.06, 0.15, 0.4") ;
          values ( \
            "0.0309413, 0.0478392, 0.0883976, 0.183314, 0.461082", \
            "0.0310135, 0.0479106, 0.0884674, 0.183341, 0.461085", \
            "0.0347116, 0.0510206, 0.0904662, 0.183974, 0.461132", \
            "0.0438437, 0.0611964, 0.100068, 0.189223, 0.462208", \
            "0.0607967, 0.0805163, 0.120747, 0.205543, 0.468527" \
          ) ;
        }
        cell_fall (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.06, 0.15, 0.4") ;
          values ( \
            "0.125832, 0.146842, 0.189348, 0.269591, 0.482462", \
            "0.145549, 0.166513, 0.20889, 0.289075, 0.50197", \
            "0.194576, 0.215786, 0.257879, 0.337471, 0.549843", \
            "0.27375, 0.29715, 0.342214, 0.423065, 0.634566", \
            "0.409871, 0.437349, 0.48849, 0.575266, 0.787297" \
          ) ;
        }
        fall_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.06, 0.15, 0.4") ;
          values ( \
            "0.0300109, 0.0479279, 0.0889063, 0.183146, 0.460361", \
            "0.0301049, 0.0480241, 0.0890077, 0.183188, 0.460366", \
            "0.0335046, 0.0511445, 0.090992, 0.1839, 0.460437", \
            "0.0426791, 0.0611978, 0.100934, 0.189732, 0.461634", \
            "0.0599916, 0.0812182, 0.122775, 0.20728, 0.468092" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.06, 0.15, 0.4") ;
          values ( \
            "0.199673, 0.186193, 0.179292, 0.17818, 0.179025", \
            "0.202196, 0.188572, 0.181045, 0.179451, 0.180411", \
            "0.235652, 0.218087, 0.204742, 0.197739, 0.195591", \
            "0.329323, 0.302643, 0.277814, 0.259974, 0.24849", \
            "0.558904, 0.521103, 0.475289, 0.439048, 0.406956" \
          ) ;
        }
        fall_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.06, 0.15, 0.4") ;
          values ( \
            "0.25638, 0.245689, 0.239891, 0.238764, 0.238927", \
            "0.258734, 0.247703, 0.241112, 0.239675, 0.240107", \
            "0.290964, 0.276408, 0.263804, 0.257206, 0.25484", \
            "0.38112, 0.359073, 0.335478, 0.317867, 0.306388", \
            "0.606137, 0.574606, 0.533158, 0.496267, 0.463442" \
          ) ;
        }
      }
    }
  }

  cell (ixw_tiehi) {
    area : 10.4832 ;
    cell_leakage_power : 4.65123e-06 ;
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
    cell_leakage_power : 3.17921e-05 ;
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
    cell_leakage_power : 9.90457 ;
    leakage_power () {
      when : "!D & !CLK & !Q" ;
      value : 10.018 ;
    }
    leakage_power () {
      when : "!D & !CLK & Q" ;
      value : 11.1501 ;
    }
    leakage_power () {
      when : "!D & CLK & !Q" ;
      value : 8.48976 ;
    }
    leakage_power () {
      when : "!D & CLK & Q" ;
      value : 9.95177 ;
    }
    leakage_power () {
      when : "D & !CLK & !Q" ;
      value : 10.554 ;
    }
    leakage_power () {
      when : "D & !CLK & Q" ;
      value : 7.89662 ;
    }
    leakage_power () {
      when : "D & CLK & !Q" ;
      value : 11.7518 ;
    }
    leakage_power () {
      when : "D & CLK & Q" ;
      value : 9.42455 ;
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
      capacitance : 0.00589733 ;
      rise_capacitance : 0.00589733 ;
      fall_capacitance : 0.00588318 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.378906, 0.339844, 0.310547", \
            "0.447266, 0.408203, 0.388672", \
            "0.779297, 0.740234, 0.710938" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.408203, 0.369141, 0.330078", \
            "0.496094, 0.457031, 0.427734", \
            "0.896484, 0.857422, 0.828125" \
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
            "-0.162109, -0.171875, -0.210938", \
            "-0.230469, -0.240234, -0.279297", \
            "-0.523438, -0.542969, -0.591797" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "-0.162109, -0.152344, -0.152344", \
            "-0.259766, -0.25, -0.25", \
            "-0.660156, -0.650391, -0.669922" \
          ) ;
        }
      }
    }
    pin (CLK) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.0121267 ;
      rise_capacitance : 0.0121267 ;
      fall_capacitance : 0.0121188 ;
      clock : true ;
      timing () {
        related_pin : "CLK" ;
        timing_type : min_pulse_width ;
        rise_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("0.219434, 0.4375, 1.75") ;
        }
        fall_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("0.445605, 0.469727, 1.75") ;
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.207573") ;
        }
        fall_power (scalar) {
          values ("0.355123") ;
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
            "0.337392, 0.387466, 0.482384, 0.639709, 0.95382", \
            "0.353866, 0.403918, 0.498826, 0.656129, 0.97024", \
            "0.391542, 0.441591, 0.536495, 0.693801, 1.00791", \
            "0.447448, 0.497436, 0.592358, 0.749687, 1.0638", \
            "0.531424, 0.581426, 0.67636, 0.833651, 1.14777" \
          ) ;
        }
        rise_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0439126, 0.104367, 0.236913, 0.46097, 0.909994", \
            "0.0440969, 0.10454, 0.236974, 0.461008, 0.909995", \
            "0.0441313, 0.104524, 0.236973, 0.461009, 0.909993", \
            "0.0444674, 0.104373, 0.236953, 0.461015, 0.909991", \
            "0.0439925, 0.104562, 0.236963, 0.460992, 0.910008" \
          ) ;
        }
        cell_fall (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.321731, 0.376179, 0.47905, 0.649158, 0.988796", \
            "0.338103, 0.39258, 0.495408, 0.665493, 1.00513", \
            "0.372872, 0.427337, 0.530193, 0.700285, 1.03991", \
            "0.421989, 0.476429, 0.57924, 0.749345, 1.08898", \
            "0.490204, 0.54468, 0.647527, 0.817615, 1.15725" \
          ) ;
        }
        fall_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0416077, 0.103297, 0.236001, 0.460495, 0.910434", \
            "0.0419529, 0.103488, 0.236108, 0.460481, 0.910447", \
            "0.041454, 0.103458, 0.236123, 0.460518, 0.910449", \
            "0.041688, 0.103232, 0.236023, 0.460533, 0.910424", \
            "0.0416845, 0.103473, 0.236122, 0.46051, 0.910449" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "CLK" ;
        rise_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.702115, 0.701207, 0.70163, 0.702138, 0.702732", \
            "0.710048, 0.708919, 0.709715, 0.70984, 0.710546", \
            "0.756063, 0.755304, 0.755561, 0.756251, 0.756584", \
            "0.88541, 0.884377, 0.884895, 0.885086, 0.885723", \
            "1.23098, 1.23029, 1.23064, 1.23112, 1.23153" \
          ) ;
        }
        fall_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.644879, 0.645325, 0.645794, 0.646622, 0.646727", \
            "0.652189, 0.652839, 0.653288, 0.653783, 0.654159", \
            "0.69533, 0.695534, 0.696399, 0.696894, 0.697462", \
            "0.813932, 0.81439, 0.815255, 0.815816, 0.816172", \
            "1.13462, 1.13504, 1.13578, 1.13636, 1.13673" \
          ) ;
        }
      }
    }
  }

  cell (ixw_dff_fb) {
    area : 193.9392 ;
    /* The cell needs its clock: each leakage state is taken with the floating feedback nodes held where a write leaves them. */
    cell_leakage_power : 10.0235 ;
    leakage_power () {
      when : "!D & !CLK & !Q" ;
      value : 10.226 ;
    }
    leakage_power () {
      when : "!D & !CLK & Q" ;
      value : 11.2076 ;
    }
    leakage_power () {
      when : "!D & CLK & !Q" ;
      value : 8.53179 ;
    }
    leakage_power () {
      when : "!D & CLK & Q" ;
      value : 10.1599 ;
    }
    leakage_power () {
      when : "D & !CLK & !Q" ;
      value : 10.7343 ;
    }
    leakage_power () {
      when : "D & !CLK & Q" ;
      value : 7.92562 ;
    }
    leakage_power () {
      when : "D & CLK & !Q" ;
      value : 11.7818 ;
    }
    leakage_power () {
      when : "D & CLK & Q" ;
      value : 9.62101 ;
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
      capacitance : 0.00589348 ;
      rise_capacitance : 0.00589348 ;
      fall_capacitance : 0.00588339 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.544922, 0.496094, 0.457031", \
            "0.613281, 0.574219, 0.535156", \
            "0.935547, 0.896484, 0.857422" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.583984, 0.564453, 0.564453", \
            "0.681641, 0.652344, 0.652344", \
            "1.08203, 1.0625, 1.0625" \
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
            "-0.220703, -0.230469, -0.269531", \
            "-0.289062, -0.298828, -0.337891", \
            "-0.611328, -0.621094, -0.660156" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "-0.210938, -0.210938, -0.230469", \
            "-0.308594, -0.298828, -0.318359", \
            "-0.708984, -0.699219, -0.738281" \
          ) ;
        }
      }
    }
    pin (CLK) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.0123804 ;
      rise_capacitance : 0.0123804 ;
      fall_capacitance : 0.0123707 ;
      clock : true ;
      timing () {
        related_pin : "CLK" ;
        timing_type : min_pulse_width ;
        rise_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("0.982764, 1.05786, 1.75") ;
        }
        fall_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("1.01104, 1.03369, 1.75") ;
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.260816") ;
        }
        fall_power (scalar) {
          values ("0.401105") ;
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
            "0.369029, 0.42037, 0.515763, 0.673355, 0.987574", \
            "0.385149, 0.436538, 0.531933, 0.68948, 1.00369", \
            "0.424629, 0.475995, 0.571418, 0.728969, 1.04317", \
            "0.486312, 0.53759, 0.632933, 0.790507, 1.10469", \
            "0.58057, 0.631809, 0.727169, 0.884713, 1.1989" \
          ) ;
        }
        rise_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0464686, 0.106562, 0.238213, 0.461803, 0.910475", \
            "0.0473552, 0.10668, 0.238234, 0.461794, 0.910498", \
            "0.04683, 0.106685, 0.238265, 0.461822, 0.910492", \
            "0.0467573, 0.106661, 0.238158, 0.461825, 0.910493", \
            "0.0466685, 0.106591, 0.238234, 0.461828, 0.910482" \
          ) ;
        }
        cell_fall (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.358398, 0.413325, 0.516396, 0.686891, 1.02675", \
            "0.374554, 0.429528, 0.532563, 0.703034, 1.0429", \
            "0.410983, 0.465956, 0.568997, 0.739465, 1.07933", \
            "0.463894, 0.51884, 0.621902, 0.792375, 1.13223", \
            "0.539646, 0.594645, 0.697678, 0.868151, 1.20801" \
          ) ;
        }
        fall_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0431531, 0.104391, 0.236967, 0.461489, 0.911094", \
            "0.0431902, 0.104587, 0.237044, 0.461472, 0.911109", \
            "0.043278, 0.10458, 0.237057, 0.461475, 0.911112", \
            "0.0436068, 0.104543, 0.237064, 0.461498, 0.911119", \
            "0.0435325, 0.10459, 0.237062, 0.461507, 0.911148" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "CLK" ;
        rise_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.875579, 0.874388, 0.874817, 0.875566, 0.876529", \
            "0.881757, 0.880239, 0.881041, 0.8814, 0.882532", \
            "0.925406, 0.924224, 0.924449, 0.9253, 0.926059", \
            "1.05521, 1.05413, 1.05459, 1.05501, 1.05592", \
            "1.40711, 1.40579, 1.40608, 1.40669, 1.40742" \
          ) ;
        }
        fall_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.885156, 0.885413, 0.886139, 0.887202, 0.887433", \
            "0.89063, 0.89131, 0.891772, 0.892402, 0.892954", \
            "0.931676, 0.931524, 0.932405, 0.933167, 0.933841", \
            "1.05106, 1.05111, 1.05193, 1.05254, 1.05303", \
            "1.38119, 1.38131, 1.38209, 1.38266, 1.3831" \
          ) ;
        }
      }
    }
  }
}
