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
      value : 8.31769 ;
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
      capacitance : 0.00590367 ;
      rise_capacitance : 0.00590367 ;
      fall_capacitance : 0.00588903 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.339844, 0.300781, 0.28125", \
            "0.417969, 0.378906, 0.349609", \
            "0.740234, 0.701172, 0.662109" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.359375, 0.320312, 0.261719", \
            "0.447266, 0.408203, 0.349609", \
            "0.847656, 0.808594, 0.759766" \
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
            "-0.242188, -0.226562, -0.234375", \
            "-0.3125, -0.296875, -0.304688", \
            "-0.632812, -0.617188, -0.617188" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "-0.195312, -0.171875, -0.148438", \
            "-0.289062, -0.265625, -0.242188", \
            "-0.695312, -0.671875, -0.664062" \
          ) ;
        }
      }
    }
    pin (CLK) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.00593512 ;
      rise_capacitance : 0.00593512 ;
      fall_capacitance : 0.00592879 ;
      clock : true ;
      timing () {
        related_pin : "CLK" ;
        timing_type : min_pulse_width ;
        rise_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("0.266553, 0.4375, 1.75") ;
        }
        fall_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("0.436182, 0.469727, 1.75") ;
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.19478") ;
        }
        fall_power (scalar) {
          values ("0.239433") ;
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
            "0.467137, 0.52827, 0.62739, 0.784985, 1.09895", \
            "0.483132, 0.544343, 0.643456, 0.801032, 1.11499", \
            "0.526589, 0.587724, 0.686848, 0.844444, 1.1584", \
            "0.600615, 0.661828, 0.760939, 0.918509, 1.23247", \
            "0.712602, 0.773791, 0.872867, 1.03043, 1.34438" \
          ) ;
        }
        rise_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0611469, 0.121811, 0.245815, 0.465024, 0.912691", \
            "0.0614484, 0.122079, 0.245952, 0.465004, 0.912703", \
            "0.0619437, 0.121834, 0.245902, 0.465058, 0.912683", \
            "0.0612377, 0.122072, 0.245969, 0.465017, 0.912701", \
            "0.0614384, 0.122125, 0.245974, 0.46501, 0.912697" \
          ) ;
        }
        cell_fall (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.529436, 0.600857, 0.713345, 0.885345, 1.22448", \
            "0.545231, 0.616779, 0.729271, 0.901261, 1.24039", \
            "0.585133, 0.65667, 0.769177, 0.941166, 1.2803", \
            "0.647185, 0.718717, 0.831192, 1.00319, 1.34232", \
            "0.738161, 0.80973, 0.922246, 1.09423, 1.43337" \
          ) ;
        }
        fall_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0701458, 0.13425, 0.256039, 0.470113, 0.914778", \
            "0.0704531, 0.134503, 0.256137, 0.470117, 0.914806", \
            "0.0706583, 0.134481, 0.256109, 0.47015, 0.914797", \
            "0.070449, 0.134411, 0.256123, 0.470134, 0.914807", \
            "0.0705252, 0.134555, 0.256167, 0.47016, 0.914814" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "CLK" ;
        rise_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.613364, 0.607758, 0.605335, 0.604451, 0.604075", \
            "0.616206, 0.610398, 0.60815, 0.607075, 0.606797", \
            "0.639936, 0.634392, 0.631884, 0.631062, 0.630633", \
            "0.716621, 0.710982, 0.708566, 0.707711, 0.707246", \
            "0.913367, 0.907685, 0.905177, 0.90425, 0.903854" \
          ) ;
        }
        fall_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.616965, 0.609718, 0.605801, 0.604121, 0.602712", \
            "0.619436, 0.612183, 0.608239, 0.606385, 0.605144", \
            "0.639052, 0.631557, 0.627782, 0.625914, 0.624753", \
            "0.700418, 0.693003, 0.689221, 0.687357, 0.686116", \
            "0.868656, 0.861231, 0.857436, 0.855558, 0.854311" \
          ) ;
        }
      }
    }
  }
}
