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
      capacitance : 0.00564747 ;
      rise_capacitance : 0.00564747 ;
      fall_capacitance : 0.00563637 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.525649, 0.475465, 0.414485", \
            "0.605356, 0.546152, 0.485172", \
            "0.927231, 0.876234, 0.815254" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.750644, 0.69768, 0.626663", \
            "0.833307, 0.780343, 0.709326", \
            "1.21989, 1.16692, 1.0959" \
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
            "-0.181572, -0.183963, -0.223644", \
            "-0.251504, -0.253895, -0.293575", \
            "-0.548764, -0.563931, -0.619316" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "-0.388451, -0.388323, -0.436241", \
            "-0.462133, -0.474652, -0.517688", \
            "-0.854029, -0.854022, -0.90269" \
          ) ;
        }
      }
    }
    pin (CLK) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.0122588 ;
      rise_capacitance : 0.0122017 ;
      fall_capacitance : 0.0122588 ;
      clock : true ;
      timing () {
        related_pin : "CLK" ;
        timing_type : min_pulse_width ;
        rise_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("0.364136, 0.4375, 1.75") ;
        }
        fall_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("0.820777, 0.828877, 1.75") ;
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.184546") ;
        }
        fall_power (scalar) {
          values ("0.297548") ;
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
            "0.542964, 0.621263, 0.768881, 1.01328, 1.5011", \
            "0.56076, 0.639043, 0.786732, 1.02993, 1.51822", \
            "0.607875, 0.686163, 0.833846, 1.07748, 1.56569", \
            "0.692195, 0.770481, 0.918341, 1.16311, 1.65123", \
            "0.831379, 0.909644, 1.05737, 1.30153, 1.78889" \
          ) ;
        }
        rise_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0684637, 0.164059, 0.372477, 0.724816, 1.43023", \
            "0.0686439, 0.164237, 0.372577, 0.724707, 1.43034", \
            "0.0687568, 0.164083, 0.372508, 0.724822, 1.43023", \
            "0.0686831, 0.164244, 0.372472, 0.724994, 1.43027", \
            "0.0685805, 0.164202, 0.372495, 0.724906, 1.43033" \
          ) ;
        }
        cell_fall (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.482497, 0.561319, 0.708772, 0.952184, 1.43596", \
            "0.500151, 0.578987, 0.726603, 0.968421, 1.4529", \
            "0.545521, 0.624351, 0.771973, 1.01451, 1.49816", \
            "0.620544, 0.699374, 0.847034, 1.09037, 1.57444", \
            "0.739896, 0.818731, 0.966321, 1.20972, 1.69344" \
          ) ;
        }
        fall_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0609702, 0.152325, 0.345828, 0.673033, 1.32868", \
            "0.0617641, 0.15254, 0.346022, 0.67323, 1.32861", \
            "0.0611638, 0.15252, 0.345992, 0.673182, 1.32887", \
            "0.0618065, 0.152376, 0.345983, 0.673178, 1.32863", \
            "0.0615259, 0.152582, 0.345828, 0.67324, 1.32856" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "CLK" ;
        rise_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.599898, 0.599436, 0.600243, 0.598698, 0.59682", \
            "0.599529, 0.599052, 0.59967, 0.598269, 0.598782", \
            "0.614349, 0.613836, 0.614409, 0.613293, 0.612225", \
            "0.671757, 0.671253, 0.672087, 0.672591, 0.672159", \
            "0.834246, 0.833742, 0.834402, 0.834045, 0.833451" \
          ) ;
        }
        fall_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.535971, 0.537066, 0.539178, 0.538992, 0.538911", \
            "0.536598, 0.537213, 0.538959, 0.53715, 0.538308", \
            "0.549999, 0.550614, 0.551979, 0.551835, 0.551283", \
            "0.600975, 0.601584, 0.602736, 0.604041, 0.60471", \
            "0.747246, 0.747846, 0.748992, 0.74955, 0.74997" \
          ) ;
        }
      }
    }
  }

  cell (ixw_dff_fb) {
    area : 193.9392 ;
    /* The cell needs its clock: each leakage state is taken with the floating feedback nodes held where a write leaves them. */
    cell_leakage_power : 1227.24 ;
    leakage_power () {
      when : "!D & !CLK & !Q" ;
      value : 1163.84 ;
    }
    leakage_power () {
      when : "!D & !CLK & Q" ;
      value : 1289.41 ;
    }
    leakage_power () {
      when : "!D & CLK & !Q" ;
      value : 1165.61 ;
    }
    leakage_power () {
      when : "!D & CLK & Q" ;
      value : 1101.6 ;
    }
    leakage_power () {
      when : "D & !CLK & !Q" ;
      value : 1398.28 ;
    }
    leakage_power () {
      when : "D & !CLK & Q" ;
      value : 1058.53 ;
    }
    leakage_power () {
      when : "D & CLK & !Q" ;
      value : 1585.01 ;
    }
    leakage_power () {
      when : "D & CLK & Q" ;
      value : 1055.66 ;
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
            "0.82054, 0.763109, 0.664354", \
            "0.891389, 0.843723, 0.734312", \
            "1.21093, 1.16326, 1.06362" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.971031, 0.930726, 0.888456", \
            "1.05288, 1.02234, 0.970399", \
            "1.43787, 1.39856, 1.35432" \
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
            "-0.254679, -0.251592, -0.30102", \
            "-0.324358, -0.329374, -0.366261", \
            "-0.630266, -0.642492, -0.691661" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "-0.374338, -0.371889, -0.448298", \
            "-0.457891, -0.450559, -0.526969", \
            "-0.833471, -0.826139, -0.902549" \
          ) ;
        }
      }
    }
    pin (CLK) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.011989 ;
      rise_capacitance : 0.0119477 ;
      fall_capacitance : 0.011989 ;
      clock : true ;
      timing () {
        related_pin : "CLK" ;
        timing_type : min_pulse_width ;
        rise_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("1.46458, 1.53309, 1.75") ;
        }
        fall_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("1.52968, 1.54521, 1.75") ;
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.222409") ;
        }
        fall_power (scalar) {
          values ("0.332541") ;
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
            "0.599046, 0.679137, 0.827846, 1.07337, 1.56167", \
            "0.61571, 0.696778, 0.845542, 1.09006, 1.5786", \
            "0.663098, 0.744165, 0.89299, 1.13786, 1.6262", \
            "0.753228, 0.834172, 0.983023, 1.22846, 1.71681", \
            "0.903904, 0.98466, 1.13328, 1.37839, 1.86638" \
          ) ;
        }
        rise_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0736111, 0.168011, 0.374593, 0.725901, 1.43099", \
            "0.0737219, 0.168176, 0.374745, 0.726305, 1.43105", \
            "0.0736756, 0.168217, 0.374748, 0.726344, 1.4309", \
            "0.0738408, 0.168162, 0.374522, 0.726151, 1.43115", \
            "0.0734919, 0.168009, 0.374565, 0.726271, 1.43107" \
          ) ;
        }
        cell_fall (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.531075, 0.610496, 0.758172, 1.00282, 1.48719", \
            "0.548591, 0.628018, 0.775851, 1.01963, 1.50429", \
            "0.594472, 0.673885, 0.821652, 1.06542, 1.55016", \
            "0.673479, 0.752894, 0.900835, 1.1455, 1.63023", \
            "0.799928, 0.879357, 1.02716, 1.27139, 1.75577" \
          ) ;
        }
        fall_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0631616, 0.153598, 0.347062, 0.674737, 1.32998", \
            "0.0635682, 0.15382, 0.347141, 0.674952, 1.3301", \
            "0.0634225, 0.153763, 0.347119, 0.674967, 1.33028", \
            "0.063479, 0.153771, 0.347147, 0.674966, 1.33021", \
            "0.0632166, 0.153849, 0.347108, 0.674687, 1.33022" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "CLK" ;
        rise_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.761046, 0.758094, 0.759567, 0.760665, 0.75876", \
            "0.758139, 0.757509, 0.758721, 0.758775, 0.758847", \
            "0.771468, 0.770859, 0.771876, 0.772416, 0.773277", \
            "0.827646, 0.827091, 0.828321, 0.829125, 0.830388", \
            "0.989871, 0.98925, 0.990093, 0.990126, 0.991878" \
          ) ;
        }
        fall_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.737307, 0.73878, 0.740655, 0.742305, 0.742128", \
            "0.737754, 0.738513, 0.740478, 0.741555, 0.741747", \
            "0.75003, 0.750741, 0.752217, 0.752931, 0.75276", \
            "0.800676, 0.801237, 0.802737, 0.804474, 0.805455", \
            "0.95004, 0.950493, 0.951726, 0.952401, 0.952998" \
          ) ;
        }
      }
    }
  }
}
