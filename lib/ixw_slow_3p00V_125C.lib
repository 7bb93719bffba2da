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
      capacitance : 0.0054666 ;
      rise_capacitance : 0.0054659 ;
      fall_capacitance : 0.0054666 ;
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
            "0.176845, 0.206992, 0.267188, 0.382058, 0.688373", \
            "0.194255, 0.22438, 0.284513, 0.399372, 0.7057", \
            "0.242352, 0.272173, 0.331878, 0.446537, 0.752631", \
            "0.327102, 0.359985, 0.422939, 0.53851, 0.843736", \
            "0.457257, 0.495691, 0.566762, 0.687953, 0.993256" \
          ) ;
        }
        rise_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.06, 0.15, 0.4") ;
          values ( \
            "0.0452407, 0.0718518, 0.13617, 0.286644, 0.723614", \
            "0.0453146, 0.071903, 0.136267, 0.28674, 0.723635", \
            "0.0461699, 0.0726392, 0.137032, 0.287168, 0.723706", \
            "0.0575306, 0.0841989, 0.146215, 0.291177, 0.724099", \
            "0.0772698, 0.106184, 0.16894, 0.306217, 0.728347" \
          ) ;
        }
        cell_fall (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.06, 0.15, 0.4") ;
          values ( \
            "0.18618, 0.21761, 0.280182, 0.396446, 0.700734", \
            "0.204587, 0.235964, 0.298462, 0.414728, 0.719027", \
            "0.253647, 0.284701, 0.34675, 0.462832, 0.766999", \
            "0.341843, 0.375146, 0.439551, 0.556481, 0.859746", \
            "0.483315, 0.52139, 0.592462, 0.71361, 1.01672" \
          ) ;
        }
        fall_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.06, 0.15, 0.4") ;
          values ( \
            "0.0454078, 0.0721428, 0.132753, 0.270425, 0.673539", \
            "0.0454611, 0.0721991, 0.132833, 0.270509, 0.673552", \
            "0.0461116, 0.0728512, 0.133565, 0.271083, 0.67362", \
            "0.0561728, 0.0831648, 0.142341, 0.275555, 0.674168", \
            "0.0746888, 0.104077, 0.163567, 0.28976, 0.679363" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.06, 0.15, 0.4") ;
          values ( \
            "0.150355, 0.143238, 0.140958, 0.141897, 0.14322", \
            "0.150092, 0.142902, 0.140397, 0.141297, 0.14274", \
            "0.159228, 0.150837, 0.146187, 0.145947, 0.14712", \
            "0.202222, 0.187779, 0.176178, 0.169671, 0.16704", \
            "0.310587, 0.287154, 0.263889, 0.246804, 0.23454" \
          ) ;
        }
        fall_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.06, 0.15, 0.4") ;
          values ( \
            "0.200042, 0.193089, 0.190171, 0.190536, 0.191452", \
            "0.199792, 0.192702, 0.18954, 0.189864, 0.190853", \
            "0.207762, 0.199571, 0.194397, 0.193405, 0.194317", \
            "0.247651, 0.234845, 0.223121, 0.21653, 0.213701", \
            "0.350592, 0.331083, 0.308916, 0.291541, 0.278848" \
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
    area : 152.0064 ;
    cell_leakage_power : 1159.59 ;
    leakage_power () {
      when : "!D & !CLK & !Q" ;
      value : 1115.4 ;
    }
    leakage_power () {
      when : "!D & !CLK & Q" ;
      value : 1234.99 ;
    }
    leakage_power () {
      when : "!D & CLK & !Q" ;
      value : 1114.26 ;
    }
    leakage_power () {
      when : "!D & CLK & Q" ;
      value : 1020 ;
    }
    leakage_power () {
      when : "D & !CLK & !Q" ;
      value : 1317.14 ;
    }
    leakage_power () {
      when : "D & !CLK & Q" ;
      value : 970.813 ;
    }
    leakage_power () {
      when : "D & CLK & !Q" ;
      value : 1532.13 ;
    }
    leakage_power () {
      when : "D & CLK & Q" ;
      value : 971.95 ;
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
      capacitance : 0.0056474 ;
      rise_capacitance : 0.0056474 ;
      fall_capacitance : 0.00562203 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.537408, 0.487401, 0.422768", \
            "0.609309, 0.559302, 0.494669", \
            "0.948701, 0.888378, 0.823745" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.741396, 0.689617, 0.613547", \
            "0.82431, 0.767555, 0.696367", \
            "1.20577, 1.1539, 1.08271" \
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
            "-0.230515, -0.230515, -0.25198", \
            "-0.302056, -0.302056, -0.32352", \
            "-0.612839, -0.619385, -0.64085" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "-0.369551, -0.362727, -0.400958", \
            "-0.453181, -0.451269, -0.479734", \
            "-0.837778, -0.8261, -0.865538" \
          ) ;
        }
      }
    }
    pin (CLK) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.0122629 ;
      rise_capacitance : 0.0122629 ;
      fall_capacitance : 0.0122586 ;
      clock : true ;
      timing () {
        related_pin : "CLK" ;
        timing_type : min_pulse_width ;
        rise_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("0.399882, 0.4375, 1.75") ;
        }
        fall_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("0.807011, 0.817341, 1.75") ;
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.184635") ;
        }
        fall_power (scalar) {
          values ("0.297101") ;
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
            "0.638361, 0.723781, 0.874348, 1.11952, 1.60729", \
            "0.656029, 0.741502, 0.892152, 1.13633, 1.62409", \
            "0.702795, 0.788255, 0.938932, 1.18333, 1.67116", \
            "0.786364, 0.871822, 1.02261, 1.26779, 1.75564", \
            "0.924682, 1.01012, 1.16079, 1.40585, 1.89333" \
          ) ;
        }
        rise_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0757212, 0.17306, 0.376953, 0.726808, 1.43165", \
            "0.0761879, 0.173104, 0.377157, 0.726954, 1.43158", \
            "0.0757314, 0.173206, 0.377041, 0.726994, 1.43177", \
            "0.0762062, 0.172997, 0.377016, 0.726986, 1.4318", \
            "0.0761992, 0.172976, 0.377136, 0.726875, 1.43172" \
          ) ;
        }
        cell_fall (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.58245, 0.671908, 0.824345, 1.06875, 1.55276", \
            "0.60008, 0.689558, 0.842205, 1.08559, 1.56999", \
            "0.645428, 0.734928, 0.887571, 1.13147, 1.61596", \
            "0.720489, 0.809965, 0.962698, 1.20738, 1.69141", \
            "0.839297, 0.928821, 1.08148, 1.32625, 1.81022" \
          ) ;
        }
        fall_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0747679, 0.167178, 0.354185, 0.676456, 1.33048", \
            "0.0751983, 0.167254, 0.354141, 0.67643, 1.33054", \
            "0.0753028, 0.167316, 0.354276, 0.676733, 1.33046", \
            "0.0746975, 0.167285, 0.354172, 0.676711, 1.33059", \
            "0.0753864, 0.167355, 0.354278, 0.67661, 1.33067" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "CLK" ;
        rise_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.614961, 0.613929, 0.614466, 0.613449, 0.612579", \
            "0.614535, 0.613512, 0.614049, 0.612618, 0.611931", \
            "0.628977, 0.627885, 0.628173, 0.627807, 0.62511", \
            "0.68514, 0.684117, 0.684558, 0.685275, 0.683898", \
            "0.845535, 0.844482, 0.844722, 0.844398, 0.843945" \
          ) ;
        }
        fall_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.555612, 0.555834, 0.55761, 0.556569, 0.55632", \
            "0.55635, 0.555729, 0.556836, 0.556155, 0.556092", \
            "0.569673, 0.569034, 0.569805, 0.569967, 0.570243", \
            "0.620511, 0.619881, 0.62061, 0.622005, 0.621951", \
            "0.766596, 0.76593, 0.766524, 0.766914, 0.767232" \
          ) ;
        }
      }
    }
  }

  cell (ixw_dff_fb) {
    area : 199.1808 ;
    /* The cell needs its clock: each leakage state is taken with the floating feedback nodes held where a write leaves them. */
    cell_leakage_power : 1191.57 ;
    leakage_power () {
      when : "!D & !CLK & !Q" ;
      value : 1145.59 ;
    }
    leakage_power () {
      when : "!D & !CLK & Q" ;
      value : 1236.32 ;
    }
    leakage_power () {
      when : "!D & CLK & !Q" ;
      value : 1147.36 ;
    }
    leakage_power () {
      when : "!D & CLK & Q" ;
      value : 1048.51 ;
    }
    leakage_power () {
      when : "D & !CLK & !Q" ;
      value : 1380.03 ;
    }
    leakage_power () {
      when : "D & !CLK & Q" ;
      value : 1005.44 ;
    }
    leakage_power () {
      when : "D & CLK & !Q" ;
      value : 1566.76 ;
    }
    leakage_power () {
      when : "D & CLK & Q" ;
      value : 1002.57 ;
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
      capacitance : 0.0056598 ;
      rise_capacitance : 0.0056581 ;
      fall_capacitance : 0.0056598 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.805879, 0.750197, 0.660929", \
            "0.874747, 0.828831, 0.727044", \
            "1.1981, 1.14084, 1.04883" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.976622, 0.938617, 0.902134", \
            "1.06014, 1.02213, 0.985652", \
            "1.4431, 1.40509, 1.36861" \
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
            "-0.292859, -0.289267, -0.324193", \
            "-0.366562, -0.36297, -0.397896", \
            "-0.682276, -0.678684, -0.719878" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "-0.43854, -0.428775, -0.499414", \
            "-0.517227, -0.512408, -0.583047", \
            "-0.898095, -0.893276, -0.963915" \
          ) ;
        }
      }
    }
    pin (CLK) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.0119889 ;
      rise_capacitance : 0.0119459 ;
      fall_capacitance : 0.0119889 ;
      clock : true ;
      timing () {
        related_pin : "CLK" ;
        timing_type : min_pulse_width ;
        rise_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("1.52043, 1.57914, 1.75153") ;
        }
        fall_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("1.52959, 1.54155, 1.75") ;
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.222461") ;
        }
        fall_power (scalar) {
          values ("0.332556") ;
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
            "0.699551, 0.786256, 0.938428, 1.18501, 1.67361", \
            "0.71611, 0.803873, 0.956152, 1.20184, 1.69052", \
            "0.763503, 0.851243, 1.00354, 1.2494, 1.73826", \
            "0.852734, 0.94043, 1.09268, 1.33922, 1.82764", \
            "1.00161, 1.08922, 1.24131, 1.48756, 1.97583" \
          ) ;
        }
        rise_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0814886, 0.177633, 0.380395, 0.729028, 1.43282", \
            "0.0816837, 0.177822, 0.38058, 0.729302, 1.43301", \
            "0.0816537, 0.177906, 0.380416, 0.728984, 1.43282", \
            "0.0814822, 0.177841, 0.380509, 0.729292, 1.43297", \
            "0.081495, 0.177755, 0.380539, 0.729184, 1.43301" \
          ) ;
        }
        cell_fall (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.630303, 0.720046, 0.873662, 1.12058, 1.60598", \
            "0.647796, 0.737565, 0.891416, 1.13736, 1.62345", \
            "0.693753, 0.783503, 0.937331, 1.18377, 1.66944", \
            "0.773068, 0.86281, 1.01674, 1.26377, 1.74969", \
            "0.899739, 0.989483, 1.14329, 1.3902, 1.87571" \
          ) ;
        }
        fall_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0769845, 0.169271, 0.3579, 0.680947, 1.33355", \
            "0.0773846, 0.16932, 0.358063, 0.681232, 1.33353", \
            "0.0771688, 0.169329, 0.358014, 0.681285, 1.33362", \
            "0.0772076, 0.169337, 0.358073, 0.681192, 1.33361", \
            "0.077406, 0.16937, 0.358069, 0.681221, 1.33377" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "CLK" ;
        rise_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.770259, 0.766476, 0.767547, 0.768513, 0.767481", \
            "0.767352, 0.765876, 0.766716, 0.76716, 0.766452", \
            "0.780471, 0.778998, 0.779487, 0.780369, 0.780792", \
            "0.836046, 0.834585, 0.835275, 0.836796, 0.836379", \
            "0.997281, 0.995769, 0.996177, 0.99693, 0.997059" \
          ) ;
        }
        fall_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.756864, 0.756966, 0.758322, 0.759183, 0.758556", \
            "0.757251, 0.75672, 0.758025, 0.75654, 0.75936", \
            "0.769515, 0.768882, 0.769785, 0.769863, 0.769554", \
            "0.819849, 0.819123, 0.819954, 0.821247, 0.821922", \
            "0.968238, 0.967395, 0.967929, 0.968259, 0.96906" \
          ) ;
        }
      }
    }
  }
}
