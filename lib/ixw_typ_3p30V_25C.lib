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
    cell_leakage_power : 9.9046 ;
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
      value : 8.48992 ;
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
      capacitance : 0.00589767 ;
      rise_capacitance : 0.00589767 ;
      fall_capacitance : 0.00588312 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.369141, 0.330078, 0.310547", \
            "0.4375, 0.398438, 0.378906", \
            "0.769531, 0.730469, 0.701172" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.417969, 0.378906, 0.349609", \
            "0.505859, 0.476562, 0.4375", \
            "0.90625, 0.876953, 0.847656" \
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
            "-0.142578, -0.152344, -0.201172", \
            "-0.220703, -0.230469, -0.269531", \
            "-0.494141, -0.523438, -0.582031" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "-0.191406, -0.191406, -0.201172", \
            "-0.289062, -0.279297, -0.289062", \
            "-0.689453, -0.689453, -0.708984" \
          ) ;
        }
      }
    }
    pin (CLK) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.012656 ;
      rise_capacitance : 0.012656 ;
      fall_capacitance : 0.0126458 ;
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
          values ("0.464453, 0.48584, 1.75") ;
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.224769") ;
        }
        fall_power (scalar) {
          values ("0.36728") ;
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
            "0.340749, 0.390884, 0.485826, 0.643144, 0.957272", \
            "0.35722, 0.407333, 0.50219, 0.659533, 0.97364", \
            "0.395551, 0.44567, 0.54054, 0.697872, 1.01198", \
            "0.453471, 0.503538, 0.598525, 0.755813, 1.06993", \
            "0.541724, 0.591801, 0.686712, 0.843993, 1.15812" \
          ) ;
        }
        rise_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0437164, 0.104396, 0.236914, 0.460982, 0.909994", \
            "0.0446199, 0.104482, 0.236938, 0.461018, 0.910003", \
            "0.0445599, 0.104502, 0.236913, 0.461014, 0.910007", \
            "0.0440898, 0.104524, 0.236924, 0.460967, 0.910015", \
            "0.0441396, 0.10456, 0.236937, 0.460965, 0.910015" \
          ) ;
        }
        cell_fall (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.328131, 0.382557, 0.485398, 0.655507, 0.995148", \
            "0.344432, 0.398884, 0.501696, 0.67181, 1.01144", \
            "0.37976, 0.434197, 0.537005, 0.707106, 1.04674", \
            "0.430294, 0.484764, 0.587583, 0.757669, 1.0973", \
            "0.501575, 0.556038, 0.65889, 0.828985, 1.16861" \
          ) ;
        }
        fall_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0413025, 0.103238, 0.236057, 0.460491, 0.910426", \
            "0.0419037, 0.103359, 0.236078, 0.460538, 0.910436", \
            "0.0416513, 0.103323, 0.236013, 0.460532, 0.910423", \
            "0.0418557, 0.103477, 0.236104, 0.460491, 0.910445", \
            "0.0416082, 0.10345, 0.236123, 0.460523, 0.910448" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "CLK" ;
        rise_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.710609, 0.709751, 0.710203, 0.710691, 0.711282", \
            "0.718073, 0.717001, 0.717826, 0.717938, 0.718661", \
            "0.763359, 0.762742, 0.763016, 0.763742, 0.764069", \
            "0.893627, 0.892703, 0.893227, 0.893396, 0.894026", \
            "1.24325, 1.24216, 1.24253, 1.24303, 1.24344" \
          ) ;
        }
        fall_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.66458, 0.665333, 0.665693, 0.66655, 0.66663", \
            "0.671672, 0.672266, 0.672642, 0.673005, 0.6735", \
            "0.713701, 0.713938, 0.714763, 0.715364, 0.715826", \
            "0.832639, 0.832847, 0.833603, 0.834108, 0.834445", \
            "1.15424, 1.15471, 1.15548, 1.15601, 1.15635" \
          ) ;
        }
      }
    }
  }

  cell (ixw_dff_fb) {
    area : 193.9392 ;
    /* The cell needs its clock: each leakage state is taken with the floating feedback nodes held where a write leaves them. */
    cell_leakage_power : 10.0236 ;
    leakage_power () {
      when : "!D & !CLK & !Q" ;
      value : 10.226 ;
    }
    leakage_power () {
      when : "!D & !CLK & Q" ;
      value : 11.2082 ;
    }
    leakage_power () {
      when : "!D & CLK & !Q" ;
      value : 8.53172 ;
    }
    leakage_power () {
      when : "!D & CLK & Q" ;
      value : 10.1599 ;
    }
    leakage_power () {
      when : "D & !CLK & !Q" ;
      value : 10.7342 ;
    }
    leakage_power () {
      when : "D & !CLK & Q" ;
      value : 7.92564 ;
    }
    leakage_power () {
      when : "D & CLK & !Q" ;
      value : 11.782 ;
    }
    leakage_power () {
      when : "D & CLK & Q" ;
      value : 9.62099 ;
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
      capacitance : 0.00589385 ;
      rise_capacitance : 0.00589385 ;
      fall_capacitance : 0.00588348 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.535156, 0.496094, 0.457031", \
            "0.603516, 0.564453, 0.525391", \
            "0.935547, 0.886719, 0.847656" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.59375, 0.564453, 0.564453", \
            "0.681641, 0.662109, 0.652344", \
            "1.0918, 1.0625, 1.0625" \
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
            "-0.191406, -0.201172, -0.25", \
            "-0.259766, -0.269531, -0.318359", \
            "-0.5625, -0.582031, -0.640625" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "-0.181641, -0.171875, -0.191406", \
            "-0.269531, -0.259766, -0.289062", \
            "-0.669922, -0.669922, -0.699219" \
          ) ;
        }
      }
    }
    pin (CLK) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.0123663 ;
      rise_capacitance : 0.0123663 ;
      fall_capacitance : 0.012356 ;
      clock : true ;
      timing () {
        related_pin : "CLK" ;
        timing_type : min_pulse_width ;
        rise_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("0.992188, 1.05786, 1.75") ;
        }
        fall_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("1.02988, 1.0498, 1.75") ;
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.270744") ;
        }
        fall_power (scalar) {
          values ("0.41019") ;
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
            "0.371034, 0.422405, 0.517837, 0.675419, 0.98964", \
            "0.387151, 0.438547, 0.533986, 0.691544, 1.00575", \
            "0.427022, 0.478386, 0.573798, 0.731369, 1.04557", \
            "0.48994, 0.541257, 0.636664, 0.794205, 1.1084", \
            "0.586935, 0.638209, 0.733505, 0.891063, 1.20524" \
          ) ;
        }
        rise_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0464111, 0.106507, 0.238196, 0.461827, 0.910486", \
            "0.0468775, 0.106724, 0.238287, 0.461834, 0.910495", \
            "0.0467998, 0.106687, 0.23829, 0.461852, 0.910478", \
            "0.0467632, 0.106586, 0.238246, 0.461805, 0.910498", \
            "0.0473947, 0.106678, 0.238121, 0.461821, 0.910499" \
          ) ;
        }
        cell_fall (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.362081, 0.417022, 0.520088, 0.690582, 1.03045", \
            "0.37829, 0.433204, 0.53622, 0.706705, 1.04656", \
            "0.414974, 0.46989, 0.572907, 0.743386, 1.08324", \
            "0.468685, 0.523598, 0.626622, 0.797099, 1.13695", \
            "0.546172, 0.601126, 0.704127, 0.874619, 1.21447" \
          ) ;
        }
        fall_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0431679, 0.104407, 0.236978, 0.461492, 0.911095", \
            "0.0432861, 0.104488, 0.236955, 0.461516, 0.911088", \
            "0.043306, 0.104535, 0.236983, 0.461511, 0.911096", \
            "0.0433192, 0.104552, 0.237003, 0.461512, 0.911105", \
            "0.0432514, 0.104424, 0.236977, 0.461547, 0.911131" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "CLK" ;
        rise_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.886367, 0.885192, 0.885631, 0.886396, 0.887344", \
            "0.892363, 0.890908, 0.891709, 0.892063, 0.893191", \
            "0.935596, 0.934504, 0.934748, 0.935586, 0.936359", \
            "1.06596, 1.06494, 1.06539, 1.06586, 1.06669", \
            "1.42016, 1.41886, 1.41917, 1.4198, 1.42052" \
          ) ;
        }
        fall_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.896996, 0.897376, 0.897851, 0.898884, 0.899105", \
            "0.9022, 0.902801, 0.903187, 0.903893, 0.904372", \
            "0.942642, 0.942523, 0.943434, 0.944133, 0.944843", \
            "1.062, 1.06201, 1.06275, 1.06335, 1.06384", \
            "1.39289, 1.3928, 1.39357, 1.39413, 1.39458" \
          ) ;
        }
      }
    }
  }
}
