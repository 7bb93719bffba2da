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
    cell_leakage_power : 1227.27 ;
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
      value : 1101.69 ;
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
      value : 1055.77 ;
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
      capacitance : 0.00562797 ;
      rise_capacitance : 0.0056155 ;
      fall_capacitance : 0.00562797 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.837891, 0.779297, 0.671875", \
            "0.90625, 0.857422, 0.75", \
            "1.22852, 1.16992, 1.07227" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.964844, 0.935547, 0.896484", \
            "1.05273, 1.01367, 0.974609", \
            "1.43359, 1.39453, 1.35547" \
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
            "-0.298828, -0.298828, -0.328125", \
            "-0.367188, -0.367188, -0.396484", \
            "-0.689453, -0.689453, -0.71875" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "-0.435547, -0.435547, -0.494141", \
            "-0.513672, -0.513672, -0.582031", \
            "-0.904297, -0.894531, -0.953125" \
          ) ;
        }
      }
    }
    pin (CLK) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.0119333 ;
      rise_capacitance : 0.011897 ;
      fall_capacitance : 0.0119333 ;
      clock : true ;
      timing () {
        related_pin : "CLK" ;
        timing_type : min_pulse_width ;
        rise_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("1.46338, 1.52515, 1.75") ;
        }
        fall_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("1.50107, 1.51709, 1.75") ;
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.214291") ;
        }
        fall_power (scalar) {
          values ("0.325035") ;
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
            "0.596042, 0.6769, 0.825363, 1.07024, 1.55851", \
            "0.613628, 0.694544, 0.842961, 1.08781, 1.57607", \
            "0.660853, 0.741759, 0.890171, 1.13503, 1.62328", \
            "0.749408, 0.830224, 0.97864, 1.22347, 1.71168", \
            "0.896497, 0.977225, 1.12558, 1.37036, 1.85855" \
          ) ;
        }
        rise_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0737537, 0.168173, 0.374532, 0.725783, 1.43076", \
            "0.0736331, 0.168221, 0.374577, 0.725806, 1.43077", \
            "0.0741289, 0.168274, 0.374549, 0.725801, 1.43077", \
            "0.0741885, 0.168159, 0.374498, 0.725815, 1.43075", \
            "0.0737666, 0.168052, 0.374506, 0.725805, 1.43076" \
          ) ;
        }
        cell_fall (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.525378, 0.60474, 0.752153, 0.995431, 1.48002", \
            "0.542955, 0.622321, 0.769704, 1.01297, 1.49755", \
            "0.58879, 0.668167, 0.815534, 1.05881, 1.54339", \
            "0.666949, 0.746344, 0.893708, 1.13698, 1.62155", \
            "0.79145, 0.87087, 1.01823, 1.26148, 1.74605" \
          ) ;
        }
        fall_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0630734, 0.153618, 0.34703, 0.674375, 1.32983", \
            "0.0636541, 0.153728, 0.347066, 0.674415, 1.32983", \
            "0.0638404, 0.153741, 0.347064, 0.674397, 1.32984", \
            "0.0638037, 0.153796, 0.347057, 0.674393, 1.32985", \
            "0.0638068, 0.153842, 0.347052, 0.674401, 1.32988" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "CLK" ;
        rise_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.752373, 0.751617, 0.75207, 0.752682, 0.747264", \
            "0.7521, 0.751026, 0.751743, 0.752082, 0.747822", \
            "0.765459, 0.764784, 0.765051, 0.765795, 0.763284", \
            "0.821958, 0.821175, 0.821592, 0.822195, 0.821835", \
            "0.983877, 0.98307, 0.983388, 0.983925, 0.984525" \
          ) ;
        }
        fall_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.728847, 0.729666, 0.730368, 0.731373, 0.731682", \
            "0.728277, 0.729129, 0.729762, 0.730458, 0.73104", \
            "0.741369, 0.741804, 0.74271, 0.743373, 0.744027", \
            "0.792204, 0.792681, 0.793542, 0.794169, 0.794667", \
            "0.94137, 0.941805, 0.942642, 0.943224, 0.943659" \
          ) ;
        }
      }
    }
  }
}
