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
      capacitance : 0.00570818 ;
      rise_capacitance : 0.00570761 ;
      fall_capacitance : 0.00570818 ;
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
            "0.128865, 0.148447, 0.187359, 0.261244, 0.458283", \
            "0.14469, 0.164252, 0.203096, 0.276946, 0.473971", \
            "0.185034, 0.205116, 0.244058, 0.317426, 0.513945", \
            "0.24301, 0.265734, 0.30803, 0.383023, 0.578752", \
            "0.324048, 0.3513, 0.400224, 0.481282, 0.67823" \
          ) ;
        }
        rise_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.06, 0.15, 0.4") ;
          values ( \
            "0.0309413, 0.0478392, 0.0884044, 0.183336, 0.461089", \
            "0.0310135, 0.0479106, 0.0885322, 0.183454, 0.461111", \
            "0.0347116, 0.0510206, 0.0908484, 0.184407, 0.461188", \
            "0.0438437, 0.0611964, 0.100538, 0.190034, 0.462399", \
            "0.0607967, 0.0805163, 0.121032, 0.206454, 0.468717" \
          ) ;
        }
        cell_fall (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.06, 0.15, 0.4") ;
          values ( \
            "0.125832, 0.146842, 0.189346, 0.26958, 0.482445", \
            "0.145549, 0.166513, 0.208897, 0.289104, 0.501973", \
            "0.194576, 0.215786, 0.25791, 0.337578, 0.549907", \
            "0.27375, 0.29715, 0.342211, 0.423282, 0.634695", \
            "0.409871, 0.437349, 0.488457, 0.575361, 0.787403" \
          ) ;
        }
        fall_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.06, 0.15, 0.4") ;
          values ( \
            "0.0300109, 0.0479279, 0.0889209, 0.183162, 0.460363", \
            "0.0301049, 0.0480241, 0.089106, 0.183274, 0.460413", \
            "0.0335046, 0.0511445, 0.0911397, 0.184527, 0.460486", \
            "0.0426791, 0.0611978, 0.101377, 0.190314, 0.461826", \
            "0.0599916, 0.0812182, 0.123126, 0.208146, 0.468311" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.06, 0.15, 0.4") ;
          values ( \
            "0.199673, 0.186193, 0.179306, 0.178223, 0.179025", \
            "0.202196, 0.188572, 0.181127, 0.179702, 0.180675", \
            "0.235649, 0.218087, 0.204706, 0.198634, 0.196515", \
            "0.329323, 0.302643, 0.277956, 0.260726, 0.249282", \
            "0.558904, 0.521103, 0.475378, 0.439468, 0.407286" \
          ) ;
        }
        fall_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.06, 0.15, 0.4") ;
          values ( \
            "0.256389, 0.245697, 0.239908, 0.238856, 0.239005", \
            "0.258735, 0.247703, 0.241161, 0.239884, 0.240161", \
            "0.290964, 0.276408, 0.264052, 0.257447, 0.254948", \
            "0.38112, 0.359076, 0.33564, 0.318433, 0.306953", \
            "0.606137, 0.574609, 0.53324, 0.496617, 0.463673" \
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
    area : 152.0064 ;
    cell_leakage_power : 9.56549 ;
    leakage_power () {
      when : "!D & !CLK & !Q" ;
      value : 9.71469 ;
    }
    leakage_power () {
      when : "!D & !CLK & Q" ;
      value : 10.7754 ;
    }
    leakage_power () {
      when : "!D & CLK & !Q" ;
      value : 8.18655 ;
    }
    leakage_power () {
      when : "!D & CLK & Q" ;
      value : 9.57708 ;
    }
    leakage_power () {
      when : "D & !CLK & !Q" ;
      value : 10.2505 ;
    }
    leakage_power () {
      when : "D & !CLK & Q" ;
      value : 7.5219 ;
    }
    leakage_power () {
      when : "D & CLK & !Q" ;
      value : 11.4479 ;
    }
    leakage_power () {
      when : "D & CLK & Q" ;
      value : 9.04987 ;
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
      capacitance : 0.00591612 ;
      rise_capacitance : 0.00589364 ;
      fall_capacitance : 0.00591612 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.371956, 0.336291, 0.310601", \
            "0.443856, 0.408192, 0.382501", \
            "0.773483, 0.737818, 0.704834" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.408766, 0.371895, 0.335394", \
            "0.498049, 0.470945, 0.434443", \
            "0.897746, 0.863059, 0.833013" \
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
            "-0.179091, -0.179091, -0.21696", \
            "-0.250632, -0.257679, -0.28818", \
            "-0.545566, -0.558194, -0.604617" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "-0.189285, -0.182461, -0.172695", \
            "-0.280013, -0.27319, -0.271774", \
            "-0.682716, -0.675892, -0.691187" \
          ) ;
        }
      }
    }
    pin (CLK) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.0127421 ;
      rise_capacitance : 0.0126292 ;
      fall_capacitance : 0.0127421 ;
      clock : true ;
      timing () {
        related_pin : "CLK" ;
        timing_type : min_pulse_width ;
        rise_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("0.237617, 0.4375, 1.75") ;
        }
        fall_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("0.448253, 0.479044, 1.75") ;
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.225705") ;
        }
        fall_power (scalar) {
          values ("0.367171") ;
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
            "0.397636, 0.452455, 0.549593, 0.707, 1.02108", \
            "0.41388, 0.468786, 0.565769, 0.722591, 1.03715", \
            "0.451869, 0.506757, 0.603764, 0.761153, 1.07523", \
            "0.509048, 0.563976, 0.661042, 0.818377, 1.13224", \
            "0.596288, 0.651097, 0.748171, 0.905216, 1.2192" \
          ) ;
        }
        rise_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0485883, 0.110489, 0.240116, 0.462768, 0.911434", \
            "0.0487673, 0.110694, 0.240164, 0.463265, 0.911328", \
            "0.0487523, 0.110722, 0.240434, 0.463101, 0.911281", \
            "0.0492647, 0.110776, 0.240261, 0.462685, 0.911555", \
            "0.0494033, 0.110862, 0.240311, 0.463066, 0.911532" \
          ) ;
        }
        cell_fall (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.389616, 0.450307, 0.556021, 0.726939, 1.06623", \
            "0.405951, 0.466654, 0.572207, 0.742317, 1.08226", \
            "0.441305, 0.501963, 0.60785, 0.778028, 1.11729", \
            "0.491706, 0.552405, 0.658227, 0.828515, 1.16798", \
            "0.562402, 0.623159, 0.72897, 0.899778, 1.23916" \
          ) ;
        }
        fall_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0494044, 0.111919, 0.240537, 0.462444, 0.911468", \
            "0.0502205, 0.112088, 0.240588, 0.463016, 0.911935", \
            "0.0495974, 0.112193, 0.240722, 0.462397, 0.911936", \
            "0.0500309, 0.112037, 0.240735, 0.462883, 0.911908", \
            "0.0505607, 0.111891, 0.240684, 0.462841, 0.911748" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "CLK" ;
        rise_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.732092, 0.730353, 0.730752, 0.729307, 0.729284", \
            "0.738484, 0.736524, 0.735484, 0.737831, 0.737438", \
            "0.783143, 0.781222, 0.781285, 0.782955, 0.787327", \
            "0.910648, 0.909068, 0.909398, 0.908817, 0.909104", \
            "1.25708, 1.25532, 1.2553, 1.2552, 1.25499" \
          ) ;
        }
        fall_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.687674, 0.68704, 0.687783, 0.68899, 0.68611", \
            "0.695082, 0.693746, 0.693056, 0.695389, 0.695148", \
            "0.736741, 0.735243, 0.737078, 0.736735, 0.74154", \
            "0.85537, 0.85404, 0.855037, 0.853651, 0.855739", \
            "1.177, 1.17548, 1.1762, 1.17747, 1.17569" \
          ) ;
        }
      }
    }
  }

  cell (ixw_dff_fb) {
    area : 199.1808 ;
    /* The cell needs its clock: each leakage state is taken with the floating feedback nodes held where a write leaves them. */
    cell_leakage_power : 9.6841 ;
    leakage_power () {
      when : "!D & !CLK & !Q" ;
      value : 9.92246 ;
    }
    leakage_power () {
      when : "!D & !CLK & Q" ;
      value : 10.8323 ;
    }
    leakage_power () {
      when : "!D & CLK & !Q" ;
      value : 8.22782 ;
    }
    leakage_power () {
      when : "!D & CLK & Q" ;
      value : 9.78516 ;
    }
    leakage_power () {
      when : "D & !CLK & !Q" ;
      value : 10.4303 ;
    }
    leakage_power () {
      when : "D & !CLK & Q" ;
      value : 7.55019 ;
    }
    leakage_power () {
      when : "D & CLK & !Q" ;
      value : 11.4785 ;
    }
    leakage_power () {
      when : "D & CLK & Q" ;
      value : 9.24608 ;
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
      capacitance : 0.00591715 ;
      rise_capacitance : 0.00589379 ;
      fall_capacitance : 0.00591715 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.526776, 0.479854, 0.452822", \
            "0.595644, 0.558487, 0.522999", \
            "0.918998, 0.873768, 0.845378" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.59375, 0.567388, 0.562505", \
            "0.677267, 0.655788, 0.660671", \
            "1.08557, 1.0641, 1.06289" \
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
            "-0.227835, -0.234008, -0.268934", \
            "-0.296643, -0.302816, -0.337743", \
            "-0.612357, -0.61853, -0.660816" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "-0.216935, -0.207169, -0.233229", \
            "-0.306501, -0.302286, -0.31858", \
            "-0.708577, -0.704362, -0.739967" \
          ) ;
        }
      }
    }
    pin (CLK) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.012447 ;
      rise_capacitance : 0.0123394 ;
      fall_capacitance : 0.012447 ;
      clock : true ;
      timing () {
        related_pin : "CLK" ;
        timing_type : min_pulse_width ;
        rise_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("0.996163, 1.06454, 1.75") ;
        }
        fall_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("1.02443, 1.0468, 1.75") ;
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.271071") ;
        }
        fall_power (scalar) {
          values ("0.410401") ;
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
            "0.428711, 0.484237, 0.582227, 0.740625, 1.05503", \
            "0.444561, 0.500397, 0.598416, 0.756382, 1.07041", \
            "0.484203, 0.540049, 0.638123, 0.796538, 1.11059", \
            "0.546514, 0.60227, 0.700319, 0.858412, 1.17262", \
            "0.642091, 0.697931, 0.79594, 0.954035, 1.2682" \
          ) ;
        }
        rise_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0515128, 0.112948, 0.242431, 0.464315, 0.912132", \
            "0.0524169, 0.113259, 0.242663, 0.464666, 0.91242", \
            "0.0524427, 0.11305, 0.242536, 0.464772, 0.912389", \
            "0.0520023, 0.113318, 0.242479, 0.46484, 0.912041", \
            "0.0518984, 0.113212, 0.242644, 0.464859, 0.912303" \
          ) ;
        }
        cell_fall (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.423007, 0.484078, 0.590796, 0.76299, 1.10305", \
            "0.439161, 0.500231, 0.607022, 0.778845, 1.11864", \
            "0.475938, 0.537035, 0.643781, 0.815358, 1.15502", \
            "0.529738, 0.590886, 0.697627, 0.86897, 1.20899", \
            "0.607195, 0.668253, 0.775016, 0.946931, 1.28667" \
          ) ;
        }
        fall_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0514022, 0.113723, 0.243091, 0.464761, 0.912914", \
            "0.0516208, 0.113993, 0.243178, 0.465053, 0.912944", \
            "0.0517644, 0.113982, 0.243165, 0.46544, 0.913278", \
            "0.0513448, 0.113969, 0.243225, 0.465239, 0.913169", \
            "0.0513402, 0.114003, 0.243105, 0.465468, 0.913106" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "CLK" ;
        rise_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.901316, 0.897504, 0.897593, 0.896861, 0.898583", \
            "0.904698, 0.90253, 0.901237, 0.90389, 0.90488", \
            "0.947371, 0.94509, 0.94545, 0.949403, 0.94874", \
            "1.07597, 1.07389, 1.07484, 1.07445, 1.07473", \
            "1.42673, 1.42447, 1.42461, 1.42456, 1.42553" \
          ) ;
        }
        fall_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.917707, 0.916842, 0.917799, 0.916077, 0.915869", \
            "0.924119, 0.922541, 0.922383, 0.923772, 0.924977", \
            "0.963933, 0.96225, 0.962943, 0.965224, 0.96561", \
            "1.08276, 1.08111, 1.08198, 1.08099, 1.08109", \
            "1.41183, 1.41008, 1.41066, 1.41126, 1.41084" \
          ) ;
        }
      }
    }
  }
}
