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
      capacitance : 0.00562863 ;
      rise_capacitance : 0.00561823 ;
      fall_capacitance : 0.00562863 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.544922, 0.496094, 0.427734", \
            "0.613281, 0.564453, 0.496094", \
            "0.945312, 0.896484, 0.828125" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.730469, 0.681641, 0.603516", \
            "0.808594, 0.759766, 0.691406", \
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
            "-0.210938, -0.210938, -0.240234", \
            "-0.279297, -0.279297, -0.318359", \
            "-0.582031, -0.591797, -0.630859" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "-0.328125, -0.318359, -0.367188", \
            "-0.40625, -0.396484, -0.445312", \
            "-0.796875, -0.787109, -0.826172" \
          ) ;
        }
      }
    }
    pin (CLK) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.0116733 ;
      rise_capacitance : 0.0116416 ;
      fall_capacitance : 0.0116733 ;
      clock : true ;
      timing () {
        related_pin : "CLK" ;
        timing_type : min_pulse_width ;
        rise_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("0.360791, 0.4375, 1.75") ;
        }
        fall_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("0.803711, 0.808105, 1.75") ;
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.170008") ;
        }
        fall_power (scalar) {
          values ("0.287316") ;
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
            "0.537634, 0.615853, 0.76342, 1.00785, 1.49589", \
            "0.555521, 0.633764, 0.781274, 1.02568, 1.51372", \
            "0.602356, 0.680622, 0.828124, 1.07256, 1.56059", \
            "0.684392, 0.762624, 0.910135, 1.15455, 1.64259", \
            "0.81861, 0.896844, 1.04435, 1.28879, 1.77684" \
          ) ;
        }
        rise_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0683038, 0.164044, 0.372315, 0.724489, 1.42999", \
            "0.0685804, 0.164065, 0.372386, 0.72449, 1.43001", \
            "0.0686509, 0.164214, 0.372353, 0.724489, 1.43", \
            "0.0684864, 0.164068, 0.372384, 0.724488, 1.43001", \
            "0.0685569, 0.16418, 0.372318, 0.724493, 1.43" \
          ) ;
        }
        cell_fall (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.472372, 0.551199, 0.698417, 0.940982, 1.42496", \
            "0.490156, 0.56896, 0.716152, 0.958713, 1.44269", \
            "0.535304, 0.614117, 0.761341, 1.00389, 1.48787", \
            "0.608682, 0.687498, 0.834703, 1.07726, 1.56124", \
            "0.7245, 0.803329, 0.95054, 1.19308, 1.67707" \
          ) ;
        }
        fall_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0612653, 0.152389, 0.345757, 0.672672, 1.32842", \
            "0.0617682, 0.152399, 0.345807, 0.672667, 1.32844", \
            "0.0613202, 0.152526, 0.345768, 0.672686, 1.32844", \
            "0.0616632, 0.152361, 0.345821, 0.672683, 1.32843", \
            "0.0611219, 0.152492, 0.345808, 0.672694, 1.32843" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "CLK" ;
        rise_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.592311, 0.591813, 0.592206, 0.592536, 0.587154", \
            "0.592383, 0.591618, 0.592308, 0.592362, 0.588045", \
            "0.607506, 0.607152, 0.607425, 0.607932, 0.605226", \
            "0.665055, 0.664569, 0.664986, 0.665358, 0.664722", \
            "0.825987, 0.82548, 0.825855, 0.82626, 0.826554" \
          ) ;
        }
        fall_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.519756, 0.520674, 0.521205, 0.521985, 0.522012", \
            "0.519792, 0.520617, 0.521184, 0.521709, 0.522006", \
            "0.534339, 0.534813, 0.535662, 0.536169, 0.536607", \
            "0.585558, 0.586149, 0.587025, 0.587514, 0.587844", \
            "0.731739, 0.732324, 0.733125, 0.733644, 0.733971" \
          ) ;
        }
      }
    }
  }

  cell (ixw_dff_fb) {
    area : 193.9392 ;
    /* The cell needs its clock: each leakage state is taken with the floating feedback nodes held where a write leaves them. */
    cell_leakage_power : 1245.69 ;
    leakage_power () {
      when : "!D & !CLK & !Q" ;
      value : 1162.72 ;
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
      value : 1100.65 ;
    }
    leakage_power () {
      when : "D & !CLK & !Q" ;
      value : 1397.24 ;
    }
    leakage_power () {
      when : "D & !CLK & Q" ;
      value : 1058.53 ;
    }
    leakage_power () {
      when : "D & CLK & !Q" ;
      value : 1735.65 ;
    }
    leakage_power () {
      when : "D & CLK & Q" ;
      value : 1055.72 ;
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
      capacitance : 0.00562527 ;
      rise_capacitance : 0.00561307 ;
      fall_capacitance : 0.00562527 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.837891, 0.779297, 0.671875", \
            "0.90625, 0.847656, 0.740234", \
            "1.22852, 1.16992, 1.0625" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.955078, 0.916016, 0.876953", \
            "1.04297, 1.00391, 0.964844", \
            "1.42383, 1.38477, 1.3457" \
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
            "-0.298828, -0.298828, -0.318359", \
            "-0.367188, -0.367188, -0.386719", \
            "-0.699219, -0.689453, -0.708984" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "-0.435547, -0.425781, -0.494141", \
            "-0.513672, -0.513672, -0.572266", \
            "-0.894531, -0.884766, -0.953125" \
          ) ;
        }
      }
    }
    pin (CLK) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.012008 ;
      rise_capacitance : 0.012008 ;
      fall_capacitance : 0.0119569 ;
      clock : true ;
      timing () {
        related_pin : "CLK" ;
        timing_type : min_pulse_width ;
        rise_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("1.55762, 1.61377, 1.78516") ;
        }
        fall_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("1.49165, 1.50903, 1.75") ;
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.211755") ;
        }
        fall_power (scalar) {
          values ("0.326001") ;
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
            "0.574882, 0.655547, 0.803717, 1.04827, 1.53643", \
            "0.592516, 0.673196, 0.821328, 1.06585, 1.55401", \
            "0.639994, 0.720698, 0.868815, 1.11333, 1.60147", \
            "0.729112, 0.809796, 0.957893, 1.20241, 1.69053", \
            "0.876607, 0.957207, 1.1053, 1.34981, 1.8379" \
          ) ;
        }
        rise_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0733263, 0.167699, 0.373917, 0.725301, 1.43057", \
            "0.0736613, 0.167777, 0.373977, 0.725325, 1.43058", \
            "0.07322, 0.167731, 0.37399, 0.725313, 1.43059", \
            "0.0733158, 0.167771, 0.373955, 0.725293, 1.43059", \
            "0.0735868, 0.167718, 0.373894, 0.725315, 1.43058" \
          ) ;
        }
        cell_fall (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.50579, 0.584888, 0.73209, 0.975011, 1.45903", \
            "0.523335, 0.602446, 0.749636, 0.992553, 1.47656", \
            "0.569312, 0.648418, 0.79559, 1.03849, 1.5225", \
            "0.647999, 0.727116, 0.874283, 1.11718, 1.60117", \
            "0.773069, 0.85221, 0.999369, 1.24225, 1.72623" \
          ) ;
        }
        fall_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0622718, 0.15306, 0.346447, 0.673499, 1.32901", \
            "0.06276, 0.15327, 0.34641, 0.673516, 1.32902", \
            "0.0626496, 0.15319, 0.346475, 0.673533, 1.32901", \
            "0.0627609, 0.15318, 0.346485, 0.673537, 1.32901", \
            "0.0627975, 0.153216, 0.346492, 0.673555, 1.32902" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "CLK" ;
        rise_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.733557, 0.732897, 0.733422, 0.734085, 0.728967", \
            "0.733353, 0.73239, 0.733188, 0.733575, 0.729552", \
            "0.747018, 0.746451, 0.746805, 0.747594, 0.745245", \
            "0.804504, 0.803787, 0.804249, 0.804885, 0.80463", \
            "0.968058, 0.967341, 0.967701, 0.968256, 0.968889" \
          ) ;
        }
        fall_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.700266, 0.701262, 0.701982, 0.703002, 0.703332", \
            "0.699801, 0.700665, 0.7014, 0.702123, 0.702741", \
            "0.712908, 0.7134, 0.714363, 0.715068, 0.715752", \
            "0.763614, 0.764268, 0.765204, 0.765852, 0.766347", \
            "0.912678, 0.913374, 0.914223, 0.914802, 0.915228" \
          ) ;
        }
      }
    }
  }
}
