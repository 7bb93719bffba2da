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
      capacitance : 0.00599064 ;
      rise_capacitance : 0.00598944 ;
      fall_capacitance : 0.00599064 ;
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
            "0.102845, 0.116844, 0.143949, 0.194806, 0.330103", \
            "0.117668, 0.131639, 0.158654, 0.209457, 0.344611", \
            "0.151152, 0.166132, 0.193955, 0.24482, 0.379071", \
            "0.196648, 0.214015, 0.244868, 0.297436, 0.430848", \
            "0.254904, 0.27618, 0.313285, 0.371961, 0.50849" \
          ) ;
        }
        rise_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.06, 0.15, 0.4") ;
          values ( \
            "0.0237958, 0.0351647, 0.0623135, 0.125889, 0.314161", \
            "0.0239121, 0.0353024, 0.062537, 0.12618, 0.314211", \
            "0.028456, 0.0397478, 0.0665871, 0.128323, 0.31441", \
            "0.0369935, 0.0494808, 0.0757324, 0.134501, 0.316029", \
            "0.0526279, 0.0676328, 0.0959178, 0.152843, 0.326502" \
          ) ;
        }
        cell_fall (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.06, 0.15, 0.4") ;
          values ( \
            "0.0936889, 0.108992, 0.140646, 0.201959, 0.367207", \
            "0.114246, 0.12944, 0.160851, 0.221985, 0.387108", \
            "0.159663, 0.175538, 0.207453, 0.268177, 0.43213", \
            "0.232584, 0.250437, 0.284822, 0.346817, 0.509297", \
            "0.357916, 0.37926, 0.419003, 0.487024, 0.65241" \
          ) ;
        }
        fall_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.06, 0.15, 0.4") ;
          values ( \
            "0.0219683, 0.035258, 0.0663662, 0.138774, 0.351882", \
            "0.0221173, 0.0354729, 0.0666832, 0.138958, 0.351914", \
            "0.0269546, 0.0401891, 0.0707378, 0.140902, 0.352125", \
            "0.0360552, 0.0503491, 0.0809552, 0.147914, 0.353657", \
            "0.0526838, 0.0696338, 0.102454, 0.168031, 0.365195" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.06, 0.15, 0.4") ;
          values ( \
            "0.278468, 0.253818, 0.236336, 0.228715, 0.225612", \
            "0.290483, 0.265496, 0.246766, 0.237888, 0.234576", \
            "0.3712, 0.339782, 0.309406, 0.288958, 0.27972", \
            "0.564314, 0.522648, 0.473141, 0.436514, 0.4023", \
            "1.02888, 0.976892, 0.893912, 0.823604, 0.750816" \
          ) ;
        }
        fall_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.06, 0.15, 0.4") ;
          values ( \
            "0.330016, 0.313947, 0.303001, 0.298801, 0.297231", \
            "0.344146, 0.327097, 0.313708, 0.307766, 0.30519", \
            "0.424804, 0.400781, 0.376348, 0.36104, 0.348778", \
            "0.616831, 0.582271, 0.539708, 0.50373, 0.470117", \
            "1.07909, 1.03263, 0.96246, 0.89307, 0.818784" \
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
    area : 146.7648 ;
    cell_leakage_power : 33.066 ;
    leakage_power () {
      when : "!D & !CLK & !Q" ;
      value : 44.046 ;
    }
    leakage_power () {
      when : "!D & !CLK & Q" ;
      value : 35.3217 ;
    }
    leakage_power () {
      when : "!D & CLK & !Q" ;
      value : 26.3823 ;
    }
    leakage_power () {
      when : "!D & CLK & Q" ;
      value : 26.5145 ;
    }
    leakage_power () {
      when : "D & !CLK & !Q" ;
      value : 30.9169 ;
    }
    leakage_power () {
      when : "D & !CLK & Q" ;
      value : 21.9788 ;
    }
    leakage_power () {
      when : "D & CLK & !Q" ;
      value : 39.7246 ;
    }
    leakage_power () {
      when : "D & CLK & Q" ;
      value : 39.643 ;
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
      capacitance : 0.00618097 ;
      rise_capacitance : 0.00618097 ;
      fall_capacitance : 0.00612175 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.292296, 0.262112, 0.251132", \
            "0.36433, 0.343911, 0.326668", \
            "0.696442, 0.664715, 0.657237" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.254059, 0.230815, 0.189652", \
            "0.348536, 0.325292, 0.293895", \
            "0.735114, 0.711871, 0.680473" \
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
            "-0.120659, -0.136462, -0.170582", \
            "-0.196951, -0.202989, -0.244024", \
            "-0.474702, -0.507015, -0.553133" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "-0.105794, -0.0826028, -0.0464446", \
            "-0.196703, -0.184933, -0.164996", \
            "-0.581801, -0.577109, -0.583757" \
          ) ;
        }
      }
    }
    pin (CLK) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.013348 ;
      rise_capacitance : 0.0132661 ;
      fall_capacitance : 0.013348 ;
      clock : true ;
      timing () {
        related_pin : "CLK" ;
        timing_type : min_pulse_width ;
        rise_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("0.149009, 0.4375, 1.75") ;
        }
        fall_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("0.285459, 0.4375, 1.75") ;
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.275923") ;
        }
        fall_power (scalar) {
          values ("0.454075") ;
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
            "0.23879, 0.273117, 0.338332, 0.446529, 0.662714", \
            "0.254002, 0.288291, 0.353433, 0.461888, 0.677844", \
            "0.285723, 0.320054, 0.38532, 0.493319, 0.709182", \
            "0.33145, 0.365773, 0.43076, 0.538792, 0.754866", \
            "0.394787, 0.429023, 0.494165, 0.602077, 0.818103" \
          ) ;
        }
        rise_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0301788, 0.0712197, 0.161241, 0.314429, 0.619879", \
            "0.0305522, 0.0714266, 0.161669, 0.314913, 0.620216", \
            "0.0306369, 0.0713905, 0.161679, 0.314484, 0.619879", \
            "0.0303195, 0.0711541, 0.161558, 0.314692, 0.620183", \
            "0.0306141, 0.0710938, 0.161726, 0.314811, 0.619997" \
          ) ;
        }
        cell_fall (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.245018, 0.28651, 0.366182, 0.498552, 0.762996", \
            "0.260153, 0.30166, 0.381224, 0.513528, 0.777877", \
            "0.288752, 0.330251, 0.410162, 0.541876, 0.806222", \
            "0.328134, 0.369713, 0.449438, 0.58145, 0.845576", \
            "0.377764, 0.419351, 0.499134, 0.631303, 0.895492" \
          ) ;
        }
        fall_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0312559, 0.0784179, 0.180503, 0.353115, 0.697684", \
            "0.0316466, 0.078662, 0.180512, 0.352913, 0.697668", \
            "0.0317028, 0.0786778, 0.180424, 0.353543, 0.697831", \
            "0.0316383, 0.0786223, 0.180636, 0.352759, 0.697546", \
            "0.0315926, 0.0785907, 0.180394, 0.353275, 0.697587" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "CLK" ;
        rise_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.84866, 0.847656, 0.845467, 0.845276, 0.84902", \
            "0.873043, 0.871247, 0.876121, 0.878209, 0.879311", \
            "0.982012, 0.979607, 0.982026, 0.988067, 0.9891", \
            "1.25704, 1.25523, 1.25597, 1.25685, 1.25788", \
            "1.97081, 1.96849, 1.96902, 1.97109, 1.96967" \
          ) ;
        }
        fall_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.827737, 0.827658, 0.826272, 0.825638, 0.82688", \
            "0.854456, 0.853733, 0.852678, 0.859997, 0.859788", \
            "0.954842, 0.953878, 0.95575, 0.960854, 0.961866", \
            "1.21056, 1.21007, 1.20993, 1.21532, 1.21853", \
            "1.87771, 1.87754, 1.87727, 1.87974, 1.88026" \
          ) ;
        }
      }
    }
  }

  cell (ixw_dff_fb) {
    area : 193.9392 ;
    /* The cell needs its clock: each leakage state is taken with the floating feedback nodes held where a write leaves them. */
    /* No leakage is given for !D & !CLK & !Q, !D & !CLK & Q, !D & CLK & Q, D & CLK & Q: ngspice found no DC operating point for them. */
    cell_leakage_power : 30.2496 ;
    leakage_power () {
      when : "!D & CLK & !Q" ;
      value : 26.3937 ;
    }
    leakage_power () {
      when : "D & !CLK & !Q" ;
      value : 32.8807 ;
    }
    leakage_power () {
      when : "D & !CLK & Q" ;
      value : 21.9884 ;
    }
    leakage_power () {
      when : "D & CLK & !Q" ;
      value : 39.7355 ;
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
      capacitance : 0.00616533 ;
      rise_capacitance : 0.00616533 ;
      fall_capacitance : 0.00612033 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.398502, 0.366845, 0.363208", \
            "0.479116, 0.439763, 0.445892", \
            "0.807456, 0.774902, 0.766011" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.373381, 0.353076, 0.350806", \
            "0.46508, 0.454541, 0.443913", \
            "0.867156, 0.849075, 0.851392" \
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
            "-0.157855, -0.17045, -0.205912", \
            "-0.227534, -0.240129, -0.284059", \
            "-0.533442, -0.559238, -0.603167" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "-0.0928671, -0.0663915, -0.0377923", \
            "-0.192748, -0.172385, -0.15083", \
            "-0.568328, -0.565617, -0.578146" \
          ) ;
        }
      }
    }
    pin (CLK) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.0130119 ;
      rise_capacitance : 0.0129004 ;
      fall_capacitance : 0.0130119 ;
      clock : true ;
      timing () {
        related_pin : "CLK" ;
        timing_type : min_pulse_width ;
        rise_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("0.686946, 0.763515, 1.75") ;
        }
        fall_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("0.724577, 0.756427, 1.75") ;
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.331758") ;
        }
        fall_power (scalar) {
          values ("0.504724") ;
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
            "0.258208, 0.293106, 0.358755, 0.467202, 0.683486", \
            "0.273201, 0.308243, 0.373754, 0.482027, 0.698453", \
            "0.306969, 0.342067, 0.407586, 0.515874, 0.731696", \
            "0.356681, 0.391761, 0.45706, 0.565321, 0.781369", \
            "0.427091, 0.462062, 0.527643, 0.635561, 0.851696" \
          ) ;
        }
        rise_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0323459, 0.0725352, 0.162133, 0.314999, 0.620169", \
            "0.0324802, 0.0728081, 0.162291, 0.314571, 0.620376", \
            "0.0322405, 0.0728154, 0.16246, 0.314605, 0.619884", \
            "0.0319654, 0.0729281, 0.162333, 0.315405, 0.620512", \
            "0.0322745, 0.0725606, 0.162492, 0.315109, 0.620299" \
          ) ;
        }
        cell_fall (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.271087, 0.313126, 0.393249, 0.525563, 0.79001", \
            "0.28627, 0.328293, 0.408053, 0.540425, 0.804774", \
            "0.316336, 0.35832, 0.438353, 0.57037, 0.83441", \
            "0.358484, 0.400572, 0.480565, 0.612773, 0.876916", \
            "0.413843, 0.455978, 0.536113, 0.668259, 0.932374" \
          ) ;
        }
        fall_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.032416, 0.0792953, 0.181278, 0.353448, 0.698134", \
            "0.0330965, 0.0797775, 0.181483, 0.353489, 0.69835", \
            "0.0330302, 0.0797101, 0.181182, 0.353751, 0.697982", \
            "0.0327724, 0.0796936, 0.181405, 0.353878, 0.698026", \
            "0.0329906, 0.0796762, 0.181254, 0.354025, 0.698233" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "CLK" ;
        rise_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "1.04447, 1.04189, 1.03968, 1.04107, 1.04022", \
            "1.06513, 1.06347, 1.06426, 1.06739, 1.07341", \
            "1.17314, 1.17205, 1.17248, 1.17812, 1.18152", \
            "1.45243, 1.45066, 1.4511, 1.45296, 1.45552", \
            "2.17844, 2.17694, 2.17766, 2.17828, 2.18016" \
          ) ;
        }
        fall_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "1.08035, 1.07999, 1.07773, 1.07853, 1.07935", \
            "1.10536, 1.1038, 1.10366, 1.10842, 1.11138", \
            "1.20401, 1.20241, 1.20418, 1.20548, 1.20948", \
            "1.46025, 1.45929, 1.46099, 1.46035, 1.4672", \
            "2.14541, 2.14433, 2.14537, 2.14571, 2.14699" \
          ) ;
        }
      }
    }
  }
}
