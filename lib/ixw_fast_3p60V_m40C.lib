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
      capacitance : 0.00599794 ;
      rise_capacitance : 0.00599794 ;
      fall_capacitance : 0.00599706 ;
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
            "0.102873, 0.116874, 0.143977, 0.194827, 0.330131", \
            "0.117694, 0.131666, 0.158655, 0.209362, 0.344594", \
            "0.151178, 0.166159, 0.193916, 0.244465, 0.378881", \
            "0.196678, 0.214045, 0.244867, 0.29709, 0.43065", \
            "0.254939, 0.276217, 0.313355, 0.371882, 0.508343" \
          ) ;
        }
        rise_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.06, 0.15, 0.4") ;
          values ( \
            "0.023798, 0.035167, 0.0623074, 0.125853, 0.314155", \
            "0.0239136, 0.0353043, 0.0624413, 0.125918, 0.314161", \
            "0.0284645, 0.0397546, 0.0659235, 0.127435, 0.314292", \
            "0.0369946, 0.0494786, 0.0753169, 0.13338, 0.315882", \
            "0.0526279, 0.0676337, 0.0954912, 0.151362, 0.326051" \
          ) ;
        }
        cell_fall (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.06, 0.15, 0.4") ;
          values ( \
            "0.0937107, 0.109014, 0.14067, 0.201985, 0.367237", \
            "0.114267, 0.129461, 0.160857, 0.221957, 0.387118", \
            "0.159683, 0.17556, 0.207411, 0.267915, 0.432011", \
            "0.232608, 0.250463, 0.284822, 0.346633, 0.5092", \
            "0.357946, 0.379292, 0.419096, 0.487014, 0.652334" \
          ) ;
        }
        fall_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.06, 0.15, 0.4") ;
          values ( \
            "0.0219706, 0.0352609, 0.0663485, 0.138751, 0.351874", \
            "0.0221168, 0.0354758, 0.066558, 0.13884, 0.351882", \
            "0.0269532, 0.0401888, 0.0702127, 0.140261, 0.351975", \
            "0.0360528, 0.0503487, 0.0803741, 0.146776, 0.353365", \
            "0.0526858, 0.0696317, 0.102007, 0.167027, 0.364904" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.06, 0.15, 0.4") ;
          values ( \
            "0.278537, 0.25389, 0.236412, 0.228668, 0.225576", \
            "0.290542, 0.265561, 0.246632, 0.2371, 0.233316", \
            "0.37125, 0.339836, 0.309766, 0.289138, 0.275904", \
            "0.56435, 0.522691, 0.472856, 0.433814, 0.400212", \
            "1.02891, 0.976925, 0.893786, 0.822769, 0.750204" \
          ) ;
        }
        fall_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.06, 0.15, 0.4") ;
          values ( \
            "0.330049, 0.313982, 0.303013, 0.298784, 0.297229", \
            "0.344181, 0.327132, 0.31362, 0.307331, 0.305165", \
            "0.424829, 0.400813, 0.375793, 0.357858, 0.346923", \
            "0.616849, 0.582286, 0.539514, 0.501469, 0.469487", \
            "1.07908, 1.03264, 0.962305, 0.892127, 0.818338" \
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
}
