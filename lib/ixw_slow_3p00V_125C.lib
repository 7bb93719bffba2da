/* ixw_slow_3p00V_125C.lib, written by ixw-char from the sign-off's extracted netlists; do not edit */
library (ixw_slow_3p00V_125C) {
  comment : "ixw thick-oxide cells, sg13_hv devices, slow_3p00V_125C" ;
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
  nom_voltage : 3 ;
  nom_temperature : 125 ;
  operating_conditions (slow_3p00V_125C) {
    process : 1 ;
    voltage : 3 ;
    temperature : 125 ;
  }
  default_operating_conditions : slow_3p00V_125C ;
  voltage_map (VDD, 3) ;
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
    cell_leakage_power : 389.765 ;
    leakage_power () {
      when : "!A" ;
      value : 548.847 ;
    }
    leakage_power () {
      when : "A" ;
      value : 230.683 ;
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
      capacitance : 0.0054659 ;
      rise_capacitance : 0.0054659 ;
      fall_capacitance : 0.00546453 ;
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
            "0.176845, 0.206992, 0.26719, 0.382069, 0.688389", \
            "0.194255, 0.22438, 0.284503, 0.399357, 0.705705", \
            "0.242352, 0.272173, 0.331819, 0.446336, 0.75259", \
            "0.327102, 0.359985, 0.422896, 0.538278, 0.843611", \
            "0.457257, 0.495691, 0.566751, 0.687773, 0.993149" \
          ) ;
        }
        rise_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.06, 0.15, 0.4") ;
          values ( \
            "0.0452407, 0.0718518, 0.136166, 0.28663, 0.723614", \
            "0.0453146, 0.071903, 0.136211, 0.286644, 0.723616", \
            "0.0461699, 0.0726392, 0.136793, 0.286857, 0.723633", \
            "0.0575306, 0.0841989, 0.145997, 0.290798, 0.723982", \
            "0.0772698, 0.106184, 0.168652, 0.305552, 0.728223" \
          ) ;
        }
        cell_fall (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.06, 0.15, 0.4") ;
          values ( \
            "0.18618, 0.21761, 0.280185, 0.396462, 0.700754", \
            "0.204587, 0.235964, 0.29846, 0.414723, 0.719046", \
            "0.253647, 0.284701, 0.346709, 0.462692, 0.76695", \
            "0.341843, 0.375146, 0.439527, 0.556305, 0.859637", \
            "0.483315, 0.52139, 0.592472, 0.713488, 1.01664" \
          ) ;
        }
        fall_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.06, 0.15, 0.4") ;
          values ( \
            "0.0454078, 0.0721428, 0.132744, 0.27041, 0.673535", \
            "0.0454611, 0.0721991, 0.132799, 0.270427, 0.673538", \
            "0.0461116, 0.0728512, 0.133394, 0.270698, 0.673569", \
            "0.0561728, 0.0831648, 0.142148, 0.275044, 0.674126", \
            "0.0746888, 0.104077, 0.16339, 0.289202, 0.679194" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.06, 0.15, 0.4") ;
          values ( \
            "0.150357, 0.143238, 0.140961, 0.141855, 0.14319", \
            "0.150094, 0.142905, 0.140376, 0.141204, 0.14268", \
            "0.15923, 0.15084, 0.14607, 0.145398, 0.14661", \
            "0.202223, 0.187782, 0.176118, 0.169542, 0.16701", \
            "0.31059, 0.287157, 0.263853, 0.246627, 0.23445" \
          ) ;
        }
        fall_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.06, 0.15, 0.4") ;
          values ( \
            "0.200039, 0.193087, 0.190168, 0.190506, 0.191428", \
            "0.199797, 0.192706, 0.18953, 0.189843, 0.190911", \
            "0.207766, 0.199574, 0.194354, 0.193392, 0.194312", \
            "0.247656, 0.234846, 0.223068, 0.216323, 0.213564", \
            "0.350598, 0.331086, 0.308883, 0.291384, 0.278774" \
          ) ;
        }
      }
    }
  }

  cell (ixw_tiehi) {
    area : 10.4832 ;
    cell_leakage_power : -4.55365e-06 ;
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
    cell_leakage_power : 4.73603e-05 ;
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
    cell_leakage_power : 962.302 ;
    leakage_power () {
      when : "!D & !CLK & !Q" ;
      value : 954.226 ;
    }
    leakage_power () {
      when : "!D & !CLK & Q" ;
      value : 1001.59 ;
    }
    leakage_power () {
      when : "!D & CLK & !Q" ;
      value : 953.088 ;
    }
    leakage_power () {
      when : "!D & CLK & Q" ;
      value : 786.606 ;
    }
    leakage_power () {
      when : "D & !CLK & !Q" ;
      value : 1155.98 ;
    }
    leakage_power () {
      when : "D & !CLK & Q" ;
      value : 737.416 ;
    }
    leakage_power () {
      when : "D & CLK & !Q" ;
      value : 1370.96 ;
    }
    leakage_power () {
      when : "D & CLK & Q" ;
      value : 738.553 ;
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
      capacitance : 0.0056803 ;
      rise_capacitance : 0.0056803 ;
      fall_capacitance : 0.00561547 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.505859, 0.447266, 0.378906", \
            "0.574219, 0.515625, 0.447266", \
            "0.90625, 0.847656, 0.769531" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.642578, 0.59375, 0.505859", \
            "0.720703, 0.671875, 0.583984", \
            "1.11133, 1.05273, 0.974609" \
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
            "-0.347656, -0.318359, -0.298828", \
            "-0.416016, -0.386719, -0.367188", \
            "-0.748047, -0.708984, -0.689453" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "-0.337891, -0.308594, -0.318359", \
            "-0.416016, -0.386719, -0.396484", \
            "-0.806641, -0.777344, -0.787109" \
          ) ;
        }
      }
    }
    pin (CLK) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.0057135 ;
      rise_capacitance : 0.0057135 ;
      fall_capacitance : 0.00569603 ;
      clock : true ;
      timing () {
        related_pin : "CLK" ;
        timing_type : min_pulse_width ;
        rise_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("0.40791, 0.445557, 1.75") ;
        }
        fall_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("0.794287, 0.800049, 1.75") ;
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.150173") ;
        }
        fall_power (scalar) {
          values ("0.199978") ;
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
            "0.712927, 0.807985, 0.96228, 1.2075, 1.69555", \
            "0.730535, 0.825612, 0.979905, 1.22512, 1.71316", \
            "0.77938, 0.874449, 1.02873, 1.27396, 1.762", \
            "0.883432, 0.978495, 1.13278, 1.37801, 1.86605", \
            "1.05513, 1.15019, 1.30445, 1.54967, 2.03771" \
          ) ;
        }
        rise_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0932614, 0.18876, 0.38501, 0.730028, 1.43356", \
            "0.0935092, 0.188952, 0.385085, 0.730048, 1.43357", \
            "0.0935438, 0.188999, 0.385087, 0.73004, 1.43357", \
            "0.0935518, 0.189009, 0.385089, 0.730039, 1.43357", \
            "0.0934564, 0.18891, 0.385049, 0.730032, 1.43357" \
          ) ;
        }
        cell_fall (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.811401, 0.919359, 1.08565, 1.33436, 1.81897", \
            "0.828832, 0.936802, 1.1031, 1.3518, 1.83641", \
            "0.875866, 0.983831, 1.15013, 1.39884, 1.88344", \
            "0.964993, 1.07301, 1.23931, 1.48801, 1.97261", \
            "1.10788, 1.21586, 1.38218, 1.63089, 2.1155" \
          ) ;
        }
        fall_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.107269, 0.203896, 0.382779, 0.6929, 1.33807", \
            "0.107473, 0.204075, 0.38279, 0.692917, 1.33808", \
            "0.107519, 0.204032, 0.382811, 0.692934, 1.33807", \
            "0.107487, 0.203988, 0.38283, 0.692929, 1.33806", \
            "0.107503, 0.204091, 0.382829, 0.692945, 1.33808" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "CLK" ;
        rise_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.512904, 0.509277, 0.507951, 0.507429, 0.499347", \
            "0.512781, 0.509082, 0.507903, 0.507276, 0.500643", \
            "0.519321, 0.515829, 0.514443, 0.51408, 0.509868", \
            "0.55518, 0.551622, 0.55032, 0.549933, 0.548496", \
            "0.650901, 0.647322, 0.645966, 0.645579, 0.645408" \
          ) ;
        }
        fall_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.489822, 0.485076, 0.482463, 0.481455, 0.480525", \
            "0.48981, 0.484749, 0.48213, 0.480978, 0.480198", \
            "0.495441, 0.490176, 0.487701, 0.486546, 0.485835", \
            "0.521304, 0.516096, 0.513618, 0.512463, 0.511701", \
            "0.597387, 0.592191, 0.589695, 0.588534, 0.587775" \
          ) ;
        }
      }
    }
  }

  cell (ixw_dff_fb) {
    area : 172.9728 ;
    /* No leakage is given for !D & !CLK & !Q, !D & CLK & Q, D & !CLK & !Q, D & CLK & Q: the cell needs its clock, and their DC operating points lose the stored bit. */
    cell_leakage_power : 1047.49 ;
    leakage_power () {
      when : "!D & !CLK & Q" ;
      value : 1011.32 ;
    }
    leakage_power () {
      when : "!D & CLK & !Q" ;
      value : 990.925 ;
    }
    leakage_power () {
      when : "D & !CLK & Q" ;
      value : 778.879 ;
    }
    leakage_power () {
      when : "D & CLK & !Q" ;
      value : 1408.82 ;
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
      capacitance : 0.00565613 ;
      rise_capacitance : 0.00565613 ;
      fall_capacitance : 0.00562427 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.740234, 0.671875, 0.574219", \
            "0.808594, 0.75, 0.642578", \
            "1.12109, 1.0625, 0.964844" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.90625, 0.867188, 0.828125", \
            "0.994141, 0.955078, 0.90625", \
            "1.375, 1.33594, 1.28711" \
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
            "-0.474609, -0.435547, -0.435547", \
            "-0.542969, -0.503906, -0.503906", \
            "-0.865234, -0.826172, -0.826172" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "-0.591797, -0.5625, -0.5625", \
            "-0.669922, -0.640625, -0.650391", \
            "-1.06055, -1.02148, -1.03125" \
          ) ;
        }
      }
    }
    pin (CLK) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.0057156 ;
      rise_capacitance : 0.0057156 ;
      fall_capacitance : 0.00570417 ;
      clock : true ;
      timing () {
        related_pin : "CLK" ;
        timing_type : min_pulse_width ;
        rise_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("1.33145, 1.3479, 1.75") ;
        }
        fall_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("1.08643, 1.11426, 1.75") ;
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.197543") ;
        }
        fall_power (scalar) {
          values ("0.251418") ;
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
            "1.13162, 1.25907, 1.44319, 1.70071, 2.19078", \
            "1.14919, 1.27666, 1.46074, 1.71823, 2.20825", \
            "1.19722, 1.32466, 1.50869, 1.76611, 2.25604", \
            "1.30249, 1.42987, 1.61381, 1.87113, 2.36095", \
            "1.48595, 1.61322, 1.79706, 2.05426, 2.54393" \
          ) ;
        }
        rise_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.142942, 0.251584, 0.438899, 0.759186, 1.44203", \
            "0.14313, 0.251775, 0.438973, 0.759209, 1.44204", \
            "0.143154, 0.251754, 0.439015, 0.759212, 1.44203", \
            "0.143135, 0.251754, 0.438991, 0.759211, 1.44203", \
            "0.142974, 0.25155, 0.438997, 0.759238, 1.44204" \
          ) ;
        }
        cell_fall (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "1.6307, 1.78698, 2.00532, 2.29112, 2.78916", \
            "1.64793, 1.80424, 2.02259, 2.3084, 2.80645", \
            "1.69488, 1.85122, 2.06957, 2.35539, 2.85345", \
            "1.79208, 1.94836, 2.16675, 2.45259, 2.95068", \
            "1.9605, 2.11683, 2.3352, 2.62105, 3.11916" \
          ) ;
        }
        fall_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.204319, 0.327683, 0.512325, 0.792842, 1.38594", \
            "0.204386, 0.327823, 0.512379, 0.792847, 1.38597", \
            "0.204425, 0.327767, 0.512398, 0.79287, 1.38596", \
            "0.204491, 0.327809, 0.51233, 0.792867, 1.38597", \
            "0.20444, 0.327755, 0.512412, 0.79289, 1.38597" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "CLK" ;
        rise_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.782937, 0.772185, 0.765837, 0.761856, 0.743205", \
            "0.782844, 0.771924, 0.76569, 0.761715, 0.745992", \
            "0.787311, 0.776565, 0.770067, 0.766473, 0.755826", \
            "0.817425, 0.80658, 0.800094, 0.796476, 0.79155", \
            "0.909849, 0.898962, 0.892368, 0.888666, 0.886218" \
          ) ;
        }
        fall_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.815259, 0.798984, 0.784878, 0.775149, 0.766749", \
            "0.815049, 0.798711, 0.784524, 0.774615, 0.76635", \
            "0.819789, 0.803175, 0.789027, 0.779037, 0.770829", \
            "0.844299, 0.827682, 0.813453, 0.803376, 0.795057", \
            "0.922641, 0.905997, 0.891696, 0.881544, 0.873126" \
          ) ;
        }
      }
    }
  }
}
