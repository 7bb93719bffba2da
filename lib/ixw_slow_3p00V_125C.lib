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
      capacitance : 0.0056766 ;
      rise_capacitance : 0.0056766 ;
      fall_capacitance : 0.00563477 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.496094, 0.447266, 0.378906", \
            "0.574219, 0.515625, 0.447266", \
            "0.896484, 0.847656, 0.769531" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.662109, 0.603516, 0.525391", \
            "0.740234, 0.681641, 0.603516", \
            "1.12109, 1.07227, 0.984375" \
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
            "-0.34375, -0.3125, -0.304688", \
            "-0.414062, -0.382812, -0.375", \
            "-0.742188, -0.710938, -0.6875" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "-0.390625, -0.367188, -0.382812", \
            "-0.476562, -0.445312, -0.460938", \
            "-0.859375, -0.835938, -0.851562" \
          ) ;
        }
      }
    }
    pin (CLK) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.0056922 ;
      rise_capacitance : 0.0056922 ;
      fall_capacitance : 0.00567487 ;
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
          values ("0.784863, 0.800049, 1.75") ;
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.159902") ;
        }
        fall_power (scalar) {
          values ("0.193972") ;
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
            "0.712781, 0.807614, 0.96175, 1.20694, 1.69499", \
            "0.730404, 0.825259, 0.979393, 1.22457, 1.71261", \
            "0.77928, 0.874127, 1.02825, 1.27344, 1.76148", \
            "0.883925, 0.978771, 1.1329, 1.37809, 1.86613", \
            "1.05743, 1.15225, 1.30634, 1.55154, 2.03957" \
          ) ;
        }
        rise_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0929974, 0.188474, 0.384782, 0.729955, 1.43355", \
            "0.0932549, 0.18862, 0.384854, 0.729957, 1.43356", \
            "0.0932863, 0.188661, 0.384852, 0.729948, 1.43356", \
            "0.0932867, 0.188655, 0.384858, 0.729953, 1.43356", \
            "0.0933328, 0.188574, 0.384853, 0.729929, 1.43356" \
          ) ;
        }
        cell_fall (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.812606, 0.920245, 1.08617, 1.33468, 1.81925", \
            "0.830046, 0.937697, 1.10362, 1.35213, 1.83669", \
            "0.877112, 0.984704, 1.15064, 1.39915, 1.8837", \
            "0.966626, 1.07427, 1.24021, 1.48872, 1.97327", \
            "1.11053, 1.21822, 1.38416, 1.63267, 2.11723" \
          ) ;
        }
        fall_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.106926, 0.203226, 0.382121, 0.692484, 1.33793", \
            "0.107079, 0.203417, 0.382133, 0.692499, 1.33794", \
            "0.107073, 0.203409, 0.382165, 0.692519, 1.33793", \
            "0.107054, 0.203337, 0.382156, 0.692519, 1.33792", \
            "0.107189, 0.2034, 0.382191, 0.69252, 1.33794" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "CLK" ;
        rise_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.511461, 0.507945, 0.506649, 0.506142, 0.498069", \
            "0.511335, 0.507672, 0.506517, 0.505905, 0.499287", \
            "0.517785, 0.514326, 0.512967, 0.512619, 0.508416", \
            "0.553668, 0.550146, 0.548868, 0.548493, 0.547065", \
            "0.649899, 0.646353, 0.645018, 0.644643, 0.644481" \
          ) ;
        }
        fall_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.499746, 0.494727, 0.492168, 0.491187, 0.490278", \
            "0.499401, 0.494397, 0.491823, 0.490701, 0.489939", \
            "0.504915, 0.499704, 0.497274, 0.496149, 0.495459", \
            "0.530649, 0.525495, 0.523062, 0.52194, 0.521196", \
            "0.606771, 0.601626, 0.599181, 0.59805, 0.597309" \
          ) ;
        }
      }
    }
  }
}
