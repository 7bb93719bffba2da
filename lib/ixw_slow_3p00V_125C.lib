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
    area : 146.7648 ;
    cell_leakage_power : 1195.25 ;
    leakage_power () {
      when : "!D & !CLK & !Q" ;
      value : 1133.64 ;
    }
    leakage_power () {
      when : "!D & !CLK & Q" ;
      value : 1288.08 ;
    }
    leakage_power () {
      when : "!D & CLK & !Q" ;
      value : 1132.5 ;
    }
    leakage_power () {
      when : "!D & CLK & Q" ;
      value : 1073.09 ;
    }
    leakage_power () {
      when : "D & !CLK & !Q" ;
      value : 1335.39 ;
    }
    leakage_power () {
      when : "D & !CLK & Q" ;
      value : 1023.9 ;
    }
    leakage_power () {
      when : "D & CLK & !Q" ;
      value : 1550.38 ;
    }
    leakage_power () {
      when : "D & CLK & Q" ;
      value : 1025.04 ;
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
      capacitance : 0.0056348 ;
      rise_capacitance : 0.0056243 ;
      fall_capacitance : 0.0056348 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.544922, 0.496094, 0.4375", \
            "0.623047, 0.574219, 0.505859", \
            "0.955078, 0.896484, 0.837891" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.730469, 0.671875, 0.603516", \
            "0.808594, 0.759766, 0.681641", \
            "1.19922, 1.15039, 1.07227" \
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
            "-0.210938, -0.210938, -0.25", \
            "-0.289062, -0.289062, -0.318359", \
            "-0.591797, -0.601562, -0.640625" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "-0.328125, -0.328125, -0.367188", \
            "-0.416016, -0.416016, -0.445312", \
            "-0.806641, -0.796875, -0.835938" \
          ) ;
        }
      }
    }
    pin (CLK) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.0117251 ;
      rise_capacitance : 0.0117251 ;
      fall_capacitance : 0.0116615 ;
      clock : true ;
      timing () {
        related_pin : "CLK" ;
        timing_type : min_pulse_width ;
        rise_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("0.351367, 0.4375, 1.75") ;
        }
        fall_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("0.794287, 0.800049, 1.75") ;
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.17031") ;
        }
        fall_power (scalar) {
          values ("0.269394") ;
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
            "0.525195, 0.603094, 0.750609, 0.995047, 1.4831", \
            "0.543164, 0.62104, 0.768518, 1.01295, 1.501", \
            "0.589916, 0.667831, 0.815306, 1.05976, 1.5478", \
            "0.670647, 0.748545, 0.896024, 1.14047, 1.62852", \
            "0.802069, 0.879935, 1.02746, 1.27189, 1.75995" \
          ) ;
        }
        rise_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0673511, 0.163505, 0.372193, 0.724461, 1.43", \
            "0.0674882, 0.163562, 0.37224, 0.724455, 1.43001", \
            "0.0676996, 0.163724, 0.372207, 0.72446, 1.43", \
            "0.0675285, 0.16367, 0.372233, 0.724446, 1.43001", \
            "0.0675273, 0.163649, 0.372225, 0.724479, 1.42999" \
          ) ;
        }
        cell_fall (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.466597, 0.545332, 0.692589, 0.93515, 1.41914", \
            "0.484334, 0.563086, 0.710327, 0.952878, 1.43686", \
            "0.529197, 0.607938, 0.755155, 0.997715, 1.48169", \
            "0.601287, 0.680056, 0.827311, 1.06987, 1.55385", \
            "0.715251, 0.794032, 0.94129, 1.18385, 1.66783" \
          ) ;
        }
        fall_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0606439, 0.152205, 0.34578, 0.672677, 1.32843", \
            "0.0609021, 0.152412, 0.345788, 0.672707, 1.32843", \
            "0.0615059, 0.15224, 0.345822, 0.672697, 1.32843", \
            "0.0610053, 0.152433, 0.345793, 0.67271, 1.32843", \
            "0.0613839, 0.152476, 0.345783, 0.672711, 1.32844" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "CLK" ;
        rise_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.562962, 0.562614, 0.563058, 0.5634, 0.558135", \
            "0.56343, 0.562755, 0.563502, 0.563583, 0.559374", \
            "0.579936, 0.579657, 0.579984, 0.5805, 0.577875", \
            "0.638643, 0.63831, 0.63882, 0.639258, 0.63861", \
            "0.799872, 0.799551, 0.800001, 0.800415, 0.800709" \
          ) ;
        }
        fall_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.520215, 0.521145, 0.521724, 0.522519, 0.52254", \
            "0.520221, 0.521082, 0.521661, 0.52215, 0.522492", \
            "0.534774, 0.535227, 0.536076, 0.536574, 0.537024", \
            "0.58629, 0.586854, 0.587709, 0.588246, 0.58857", \
            "0.733428, 0.733998, 0.734832, 0.735333, 0.735657" \
          ) ;
        }
      }
    }
  }

  cell (ixw_dff_fb) {
    area : 188.6976 ;
    /* The cell needs its clock: each leakage state is taken with the floating feedback nodes held where a write leaves them. */
    cell_leakage_power : 1225.69 ;
    leakage_power () {
      when : "!D & !CLK & !Q" ;
      value : 1162.27 ;
    }
    leakage_power () {
      when : "!D & !CLK & Q" ;
      value : 1289.04 ;
    }
    leakage_power () {
      when : "!D & CLK & !Q" ;
      value : 1165.24 ;
    }
    leakage_power () {
      when : "!D & CLK & Q" ;
      value : 1100.6 ;
    }
    leakage_power () {
      when : "D & !CLK & !Q" ;
      value : 1395.42 ;
    }
    leakage_power () {
      when : "D & !CLK & Q" ;
      value : 1056.64 ;
    }
    leakage_power () {
      when : "D & CLK & !Q" ;
      value : 1583.11 ;
    }
    leakage_power () {
      when : "D & CLK & Q" ;
      value : 1053.19 ;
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
      capacitance : 0.0056243 ;
      rise_capacitance : 0.00561343 ;
      fall_capacitance : 0.0056243 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.847656, 0.789062, 0.681641", \
            "0.925781, 0.867188, 0.75", \
            "1.23828, 1.17969, 1.07227" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.984375, 0.945312, 0.90625", \
            "1.0625, 1.02344, 0.994141", \
            "1.44336, 1.41406, 1.375" \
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
            "-0.308594, -0.308594, -0.337891", \
            "-0.386719, -0.376953, -0.40625", \
            "-0.708984, -0.699219, -0.728516" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "-0.416016, -0.416016, -0.503906", \
            "-0.494141, -0.494141, -0.582031", \
            "-0.875, -0.875, -0.962891" \
          ) ;
        }
      }
    }
    pin (CLK) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.0119858 ;
      rise_capacitance : 0.0119858 ;
      fall_capacitance : 0.0119338 ;
      clock : true ;
      timing () {
        related_pin : "CLK" ;
        timing_type : min_pulse_width ;
        rise_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("1.54819, 1.60571, 1.76172") ;
        }
        fall_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("1.5105, 1.52515, 1.75") ;
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.215922") ;
        }
        fall_power (scalar) {
          values ("0.324144") ;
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
            "0.579077, 0.660278, 0.808907, 1.05386, 1.54215", \
            "0.596685, 0.677894, 0.826514, 1.07147, 1.55975", \
            "0.644192, 0.725394, 0.874016, 1.11895, 1.60722", \
            "0.733135, 0.81432, 0.962911, 1.20782, 1.69606", \
            "0.880356, 0.961528, 1.11009, 1.35499, 1.84322" \
          ) ;
        }
        rise_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0738186, 0.168461, 0.37482, 0.726011, 1.43086", \
            "0.074547, 0.168621, 0.374811, 0.726014, 1.43087", \
            "0.0745458, 0.16864, 0.374822, 0.726031, 1.43085", \
            "0.0741288, 0.168581, 0.374855, 0.72603, 1.43086", \
            "0.0737252, 0.168496, 0.374858, 0.726021, 1.43087" \
          ) ;
        }
        cell_fall (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.513457, 0.592866, 0.740238, 0.983433, 1.46812", \
            "0.531029, 0.610425, 0.757777, 1.00096, 1.48564", \
            "0.576829, 0.656223, 0.803557, 1.04675, 1.53141", \
            "0.655066, 0.734485, 0.881815, 1.125, 1.60966", \
            "0.779682, 0.859129, 1.00645, 1.24961, 1.73427" \
          ) ;
        }
        fall_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0631598, 0.153602, 0.346899, 0.674325, 1.32998", \
            "0.0634719, 0.153692, 0.346927, 0.674351, 1.32998", \
            "0.0637576, 0.153677, 0.346934, 0.674337, 1.32998", \
            "0.0637433, 0.153733, 0.346929, 0.674332, 1.32999", \
            "0.0637609, 0.153778, 0.346929, 0.674337, 1.33001" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "CLK" ;
        rise_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.764928, 0.76428, 0.764823, 0.765513, 0.76038", \
            "0.764706, 0.763752, 0.764565, 0.764973, 0.760944", \
            "0.778365, 0.777798, 0.77817, 0.778977, 0.776628", \
            "0.835851, 0.83514, 0.835626, 0.836283, 0.836043", \
            "0.999606, 0.998889, 0.999252, 0.999816, 1.00047" \
          ) ;
        }
        fall_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.751464, 0.752328, 0.753039, 0.754053, 0.754383", \
            "0.750897, 0.751704, 0.752427, 0.753111, 0.753708", \
            "0.763758, 0.764178, 0.765156, 0.765831, 0.766506", \
            "0.814203, 0.814743, 0.815649, 0.81627, 0.816765", \
            "0.963114, 0.963687, 0.964527, 0.9651, 0.96552" \
          ) ;
        }
      }
    }
  }
}
