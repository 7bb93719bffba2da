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
    area : 131.04 ;
    cell_leakage_power : 7.90172 ;
    leakage_power () {
      when : "!D & !CLK & !Q" ;
      value : 8.3177 ;
    }
    leakage_power () {
      when : "!D & !CLK & Q" ;
      value : 8.84452 ;
    }
    leakage_power () {
      when : "!D & CLK & !Q" ;
      value : 6.78959 ;
    }
    leakage_power () {
      when : "!D & CLK & Q" ;
      value : 7.64646 ;
    }
    leakage_power () {
      when : "D & !CLK & !Q" ;
      value : 8.85353 ;
    }
    leakage_power () {
      when : "D & !CLK & Q" ;
      value : 5.59117 ;
    }
    leakage_power () {
      when : "D & CLK & !Q" ;
      value : 10.0516 ;
    }
    leakage_power () {
      when : "D & CLK & Q" ;
      value : 7.11917 ;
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
      capacitance : 0.00590342 ;
      rise_capacitance : 0.00590342 ;
      fall_capacitance : 0.00588897 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.349609, 0.310547, 0.28125", \
            "0.417969, 0.378906, 0.349609", \
            "0.740234, 0.701172, 0.662109" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.349609, 0.310547, 0.251953", \
            "0.4375, 0.398438, 0.339844", \
            "0.837891, 0.798828, 0.75" \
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
            "-0.240234, -0.230469, -0.230469", \
            "-0.318359, -0.298828, -0.308594", \
            "-0.630859, -0.611328, -0.611328" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "-0.171875, -0.142578, -0.09375", \
            "-0.259766, -0.230469, -0.201172", \
            "-0.669922, -0.640625, -0.630859" \
          ) ;
        }
      }
    }
    pin (CLK) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.00595652 ;
      rise_capacitance : 0.00595652 ;
      fall_capacitance : 0.00595 ;
      clock : true ;
      timing () {
        related_pin : "CLK" ;
        timing_type : min_pulse_width ;
        rise_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("0.257129, 0.4375, 1.75") ;
        }
        fall_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("0.436182, 0.469727, 1.75") ;
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.183143") ;
        }
        fall_power (scalar) {
          values ("0.246681") ;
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
            "0.467497, 0.528777, 0.628004, 0.785621, 1.09959", \
            "0.483482, 0.544839, 0.644061, 0.801652, 1.11561", \
            "0.52685, 0.588116, 0.687343, 0.844965, 1.15891", \
            "0.600135, 0.661489, 0.760706, 0.918299, 1.23226", \
            "0.710701, 0.772009, 0.871185, 1.02879, 1.34273" \
          ) ;
        }
        rise_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0614018, 0.122034, 0.246001, 0.465088, 0.912702", \
            "0.0615612, 0.122318, 0.246131, 0.465077, 0.912712", \
            "0.0621622, 0.122058, 0.246068, 0.465122, 0.912698", \
            "0.0615824, 0.122332, 0.246136, 0.465078, 0.912712", \
            "0.0620562, 0.122369, 0.246102, 0.46508, 0.912709" \
          ) ;
        }
        cell_fall (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.528572, 0.600178, 0.712873, 0.884965, 1.22411", \
            "0.544356, 0.616102, 0.7288, 0.900883, 1.24002", \
            "0.584174, 0.655923, 0.768637, 0.940717, 1.27986", \
            "0.64581, 0.717498, 0.830198, 1.00228, 1.34142", \
            "0.73582, 0.807586, 0.920298, 1.09238, 1.43152" \
          ) ;
        }
        fall_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.070284, 0.134638, 0.256423, 0.470331, 0.914832", \
            "0.0707441, 0.134898, 0.256514, 0.470322, 0.914863", \
            "0.0708285, 0.134916, 0.256498, 0.47036, 0.914855", \
            "0.0706474, 0.134723, 0.256509, 0.470352, 0.914861", \
            "0.0707838, 0.13494, 0.256552, 0.470347, 0.914875" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "CLK" ;
        rise_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.615473, 0.60981, 0.607345, 0.606438, 0.606045", \
            "0.618351, 0.61249, 0.610196, 0.609101, 0.608804", \
            "0.642193, 0.636593, 0.634046, 0.633194, 0.632752", \
            "0.718535, 0.712843, 0.710388, 0.709507, 0.709025", \
            "0.914331, 0.908605, 0.906061, 0.905111, 0.904695" \
          ) ;
        }
        fall_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.605494, 0.598198, 0.594201, 0.592479, 0.591043", \
            "0.608018, 0.600692, 0.596689, 0.594789, 0.593525", \
            "0.627815, 0.620251, 0.616414, 0.61451, 0.613315", \
            "0.689185, 0.681701, 0.677856, 0.675952, 0.674682", \
            "0.857178, 0.849684, 0.84583, 0.843912, 0.842635" \
          ) ;
        }
      }
    }
  }

  cell (ixw_dff_fb) {
    area : 172.9728 ;
    cell_leakage_power : 9.3744 ;
    leakage_power () {
      when : "!D & !CLK & !Q" ;
      value : 9.85797 ;
    }
    leakage_power () {
      when : "!D & !CLK & Q" ;
      value : 10.2909 ;
    }
    leakage_power () {
      when : "!D & CLK & !Q" ;
      value : 8.20608 ;
    }
    leakage_power () {
      when : "!D & CLK & Q" ;
      value : 9.1645 ;
    }
    leakage_power () {
      when : "D & !CLK & !Q" ;
      value : 10.3413 ;
    }
    leakage_power () {
      when : "D & !CLK & Q" ;
      value : 6.98561 ;
    }
    leakage_power () {
      when : "D & CLK & !Q" ;
      value : 11.4899 ;
    }
    leakage_power () {
      when : "D & CLK & Q" ;
      value : 8.65895 ;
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
      capacitance : 0.00588948 ;
      rise_capacitance : 0.00588948 ;
      fall_capacitance : 0.00587876 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.476562, 0.427734, 0.398438", \
            "0.544922, 0.496094, 0.466797", \
            "0.867188, 0.818359, 0.789062" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.564453, 0.544922, 0.525391", \
            "0.662109, 0.632812, 0.623047", \
            "1.0625, 1.04297, 1.02344" \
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
            "-0.318359, -0.298828, -0.328125", \
            "-0.396484, -0.376953, -0.396484", \
            "-0.71875, -0.699219, -0.708984" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "-0.279297, -0.259766, -0.279297", \
            "-0.376953, -0.347656, -0.367188", \
            "-0.777344, -0.757812, -0.777344" \
          ) ;
        }
      }
    }
    pin (CLK) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.00595933 ;
      rise_capacitance : 0.00595933 ;
      fall_capacitance : 0.00595148 ;
      clock : true ;
      timing () {
        related_pin : "CLK" ;
        timing_type : min_pulse_width ;
        rise_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("0.803711, 0.816162, 1.75") ;
        }
        fall_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("0.681201, 0.719482, 1.75") ;
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.238752") ;
        }
        fall_power (scalar) {
          values ("0.309428") ;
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
            "0.735508, 0.813186, 0.926377, 1.08862, 1.40243", \
            "0.751077, 0.828785, 0.941986, 1.10422, 1.41803", \
            "0.793879, 0.871619, 0.984839, 1.14708, 1.46088", \
            "0.875236, 0.952979, 1.06618, 1.22841, 1.54222", \
            "1.00503, 1.08269, 1.19584, 1.35805, 1.67186" \
          ) ;
        }
        rise_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0876151, 0.154404, 0.272552, 0.478398, 0.916182", \
            "0.0877245, 0.154514, 0.272674, 0.478469, 0.916188", \
            "0.0883267, 0.154601, 0.272552, 0.47847, 0.916195", \
            "0.0881943, 0.15461, 0.272625, 0.478425, 0.916202", \
            "0.0875507, 0.154417, 0.272651, 0.47846, 0.916191" \
          ) ;
        }
        cell_fall (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.996584, 1.09644, 1.23906, 1.43092, 1.77462", \
            "1.0122, 1.11206, 1.25468, 1.44656, 1.79026", \
            "1.05342, 1.15327, 1.29587, 1.48776, 1.83146", \
            "1.12425, 1.22413, 1.36678, 1.55866, 1.90236", \
            "1.2386, 1.33859, 1.48132, 1.67322, 2.01691" \
          ) ;
        }
        fall_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.130277, 0.210052, 0.333438, 0.526981, 0.939412", \
            "0.13046, 0.210042, 0.333538, 0.527046, 0.939448", \
            "0.130518, 0.210212, 0.333518, 0.527049, 0.939429", \
            "0.130552, 0.210144, 0.333571, 0.526999, 0.93946", \
            "0.130827, 0.210369, 0.333889, 0.527229, 0.939551" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "CLK" ;
        rise_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.958416, 0.94477, 0.936391, 0.931481, 0.928059", \
            "0.960244, 0.946414, 0.938216, 0.933121, 0.929821", \
            "0.979136, 0.965564, 0.957106, 0.952264, 0.948846", \
            "1.05685, 1.0432, 1.03483, 1.02991, 1.02649", \
            "1.2633, 1.24967, 1.24121, 1.23623, 1.23285" \
          ) ;
        }
        fall_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.982189, 0.960769, 0.942216, 0.929353, 0.918416", \
            "0.984037, 0.9626, 0.944024, 0.930966, 0.920189", \
            "1.0014, 0.979704, 0.961274, 0.948186, 0.937438", \
            "1.06253, 1.04088, 1.02241, 1.00928, 0.998392", \
            "1.23717, 1.21543, 1.19687, 1.18363, 1.17261" \
          ) ;
        }
      }
    }
  }
}
