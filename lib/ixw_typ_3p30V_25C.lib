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
    cell_leakage_power : 9.90472 ;
    leakage_power () {
      when : "!D & !CLK & !Q" ;
      value : 10.0182 ;
    }
    leakage_power () {
      when : "!D & !CLK & Q" ;
      value : 11.1503 ;
    }
    leakage_power () {
      when : "!D & CLK & !Q" ;
      value : 8.48984 ;
    }
    leakage_power () {
      when : "!D & CLK & Q" ;
      value : 9.95195 ;
    }
    leakage_power () {
      when : "D & !CLK & !Q" ;
      value : 10.554 ;
    }
    leakage_power () {
      when : "D & !CLK & Q" ;
      value : 7.89685 ;
    }
    leakage_power () {
      when : "D & CLK & !Q" ;
      value : 11.7519 ;
    }
    leakage_power () {
      when : "D & CLK & Q" ;
      value : 9.42471 ;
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
      capacitance : 0.005899 ;
      rise_capacitance : 0.005899 ;
      fall_capacitance : 0.00588942 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.378906, 0.339844, 0.320312", \
            "0.457031, 0.417969, 0.388672", \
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
            "-0.240234, -0.25, -0.289062", \
            "-0.533203, -0.552734, -0.601562" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "-0.171875, -0.162109, -0.171875", \
            "-0.259766, -0.25, -0.259766", \
            "-0.660156, -0.660156, -0.669922" \
          ) ;
        }
      }
    }
    pin (CLK) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.0121163 ;
      rise_capacitance : 0.0121163 ;
      fall_capacitance : 0.0121086 ;
      clock : true ;
      timing () {
        related_pin : "CLK" ;
        timing_type : min_pulse_width ;
        rise_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("0.21001, 0.4375, 1.75") ;
        }
        fall_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("0.445605, 0.469727, 1.75") ;
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.208805") ;
        }
        fall_power (scalar) {
          values ("0.333373") ;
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
            "0.32998, 0.379912, 0.474801, 0.632141, 0.946269", \
            "0.346514, 0.396454, 0.491306, 0.648634, 0.962748", \
            "0.383825, 0.433763, 0.528614, 0.685946, 1.00006", \
            "0.438516, 0.488445, 0.583301, 0.74063, 1.05475", \
            "0.519969, 0.5698, 0.664692, 0.822002, 1.13613" \
          ) ;
        }
        rise_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0433991, 0.104079, 0.236833, 0.46094, 0.909985", \
            "0.0439084, 0.104229, 0.236797, 0.460985, 0.91001", \
            "0.0439263, 0.104225, 0.236805, 0.460987, 0.910009", \
            "0.0437691, 0.104184, 0.236782, 0.460982, 0.910011", \
            "0.0435635, 0.10427, 0.236882, 0.460981, 0.910002" \
          ) ;
        }
        cell_fall (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.318021, 0.372417, 0.475286, 0.645397, 0.985039", \
            "0.334312, 0.388742, 0.491613, 0.661714, 1.00134", \
            "0.368625, 0.423043, 0.52588, 0.695991, 1.03562", \
            "0.416778, 0.471239, 0.574096, 0.744181, 1.08382", \
            "0.483578, 0.538002, 0.640843, 0.810946, 1.15058" \
          ) ;
        }
        fall_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0411043, 0.10316, 0.236059, 0.460495, 0.910425", \
            "0.0415413, 0.103355, 0.236121, 0.460531, 0.910447", \
            "0.0417053, 0.103255, 0.236058, 0.46054, 0.910431", \
            "0.0418182, 0.103424, 0.236125, 0.460492, 0.910448", \
            "0.0415795, 0.103306, 0.236038, 0.460537, 0.910426" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "CLK" ;
        rise_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.671005, 0.670293, 0.670768, 0.671339, 0.671883", \
            "0.679582, 0.678536, 0.679417, 0.679582, 0.680298", \
            "0.726924, 0.726673, 0.727003, 0.727617, 0.728023", \
            "0.856505, 0.855914, 0.856528, 0.857264, 0.857406", \
            "1.20157, 1.20123, 1.20169, 1.20222, 1.20265" \
          ) ;
        }
        fall_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.645133, 0.645685, 0.646077, 0.646995, 0.647001", \
            "0.652179, 0.652938, 0.653426, 0.654017, 0.654327", \
            "0.695732, 0.695851, 0.696716, 0.697227, 0.697798", \
            "0.814836, 0.815202, 0.816097, 0.816674, 0.817047", \
            "1.13702, 1.13724, 1.13804, 1.1386, 1.13897" \
          ) ;
        }
      }
    }
  }

  cell (ixw_dff_fb) {
    area : 188.6976 ;
    /* The cell needs its clock: each leakage state is taken with the floating feedback nodes held where a write leaves them. */
    cell_leakage_power : 10.0159 ;
    leakage_power () {
      when : "!D & !CLK & !Q" ;
      value : 10.2117 ;
    }
    leakage_power () {
      when : "!D & !CLK & Q" ;
      value : 11.1942 ;
    }
    leakage_power () {
      when : "!D & CLK & !Q" ;
      value : 8.51886 ;
    }
    leakage_power () {
      when : "!D & CLK & Q" ;
      value : 10.1462 ;
    }
    leakage_power () {
      when : "D & !CLK & !Q" ;
      value : 10.7317 ;
    }
    leakage_power () {
      when : "D & !CLK & Q" ;
      value : 7.92432 ;
    }
    leakage_power () {
      when : "D & CLK & !Q" ;
      value : 11.7805 ;
    }
    leakage_power () {
      when : "D & CLK & Q" ;
      value : 9.61936 ;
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
      capacitance : 0.00589336 ;
      rise_capacitance : 0.00589336 ;
      fall_capacitance : 0.00587912 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.544922, 0.505859, 0.457031", \
            "0.623047, 0.574219, 0.525391", \
            "0.945312, 0.896484, 0.847656" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.59375, 0.574219, 0.574219", \
            "0.681641, 0.662109, 0.662109", \
            "1.0918, 1.07227, 1.07227" \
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
            "-0.230469, -0.240234, -0.279297", \
            "-0.308594, -0.308594, -0.347656", \
            "-0.621094, -0.630859, -0.669922" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "-0.201172, -0.201172, -0.230469", \
            "-0.289062, -0.289062, -0.318359", \
            "-0.699219, -0.689453, -0.738281" \
          ) ;
        }
      }
    }
    pin (CLK) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.012381 ;
      rise_capacitance : 0.012381 ;
      fall_capacitance : 0.0123712 ;
      clock : true ;
      timing () {
        related_pin : "CLK" ;
        timing_type : min_pulse_width ;
        rise_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("1.04873, 1.11426, 1.75") ;
        }
        fall_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("1.02988, 1.0498, 1.75") ;
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.263476") ;
        }
        fall_power (scalar) {
          values ("0.400079") ;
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
            "0.359094, 0.410563, 0.506081, 0.663729, 0.977973", \
            "0.375299, 0.426777, 0.522324, 0.679954, 0.994179", \
            "0.415099, 0.466559, 0.562051, 0.719698, 1.03392", \
            "0.476827, 0.528277, 0.62379, 0.781405, 1.09563", \
            "0.571112, 0.622515, 0.717936, 0.875601, 1.18982" \
          ) ;
        }
        rise_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0464393, 0.106615, 0.238343, 0.461946, 0.910546", \
            "0.0467712, 0.106807, 0.238427, 0.461966, 0.910552", \
            "0.0467536, 0.106746, 0.23842, 0.461978, 0.910536", \
            "0.0465601, 0.106728, 0.238391, 0.46193, 0.910563", \
            "0.0468938, 0.106697, 0.238399, 0.46199, 0.910557" \
          ) ;
        }
        cell_fall (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.350798, 0.405727, 0.508746, 0.679242, 1.01917", \
            "0.366951, 0.421895, 0.524883, 0.695368, 1.03528", \
            "0.403408, 0.458345, 0.561332, 0.731809, 1.07172", \
            "0.45639, 0.511305, 0.61432, 0.784788, 1.1247", \
            "0.532046, 0.587017, 0.690001, 0.860468, 1.20038" \
          ) ;
        }
        fall_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0427654, 0.10436, 0.236918, 0.461459, 0.911186", \
            "0.0431625, 0.104377, 0.236911, 0.461522, 0.911182", \
            "0.0432181, 0.104454, 0.236893, 0.461517, 0.911174", \
            "0.0432477, 0.104512, 0.236933, 0.46151, 0.911189", \
            "0.0432426, 0.104503, 0.236908, 0.461528, 0.911212" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "CLK" ;
        rise_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.889617, 0.888607, 0.889126, 0.889918, 0.891026", \
            "0.896386, 0.894795, 0.895666, 0.896089, 0.897306", \
            "0.940394, 0.939517, 0.939827, 0.940728, 0.941533", \
            "1.07203, 1.0708, 1.07136, 1.07206, 1.07283", \
            "1.42662, 1.42547, 1.4258, 1.42644, 1.42718" \
          ) ;
        }
        fall_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.908833, 0.909226, 0.909846, 0.910932, 0.911183", \
            "0.914278, 0.9148, 0.91541, 0.916146, 0.916723", \
            "0.95506, 0.954928, 0.955726, 0.956416, 0.957119", \
            "1.07401, 1.07412, 1.07501, 1.07569, 1.07621", \
            "1.40436, 1.40457, 1.40536, 1.40599, 1.40646" \
          ) ;
        }
      }
    }
  }
}
