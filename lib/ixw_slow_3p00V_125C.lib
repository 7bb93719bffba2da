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
      rise_capacitance : 0.0056182 ;
      fall_capacitance : 0.00562863 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.525391, 0.476562, 0.417969", \
            "0.603516, 0.554688, 0.486328", \
            "0.935547, 0.876953, 0.818359" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.75, 0.701172, 0.623047", \
            "0.837891, 0.779297, 0.710938", \
            "1.22852, 1.16992, 1.0918" \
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
            "-0.181641, -0.181641, -0.220703", \
            "-0.25, -0.259766, -0.298828", \
            "-0.542969, -0.572266, -0.611328" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "-0.386719, -0.386719, -0.435547", \
            "-0.464844, -0.474609, -0.513672", \
            "-0.845703, -0.845703, -0.904297" \
          ) ;
        }
      }
    }
    pin (CLK) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.0122046 ;
      rise_capacitance : 0.0121715 ;
      fall_capacitance : 0.0122046 ;
      clock : true ;
      timing () {
        related_pin : "CLK" ;
        timing_type : min_pulse_width ;
        rise_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("0.370215, 0.4375, 1.75") ;
        }
        fall_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("0.822559, 0.832275, 1.75") ;
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.184636") ;
        }
        fall_power (scalar) {
          values ("0.297355") ;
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
            "0.542963, 0.621273, 0.768823, 1.01326, 1.5013", \
            "0.56076, 0.639043, 0.786611, 1.03104, 1.51907", \
            "0.607875, 0.686163, 0.833702, 1.07811, 1.56615", \
            "0.692195, 0.770481, 0.918015, 1.16246, 1.6505", \
            "0.831379, 0.909644, 1.05716, 1.3016, 1.78964" \
          ) ;
        }
        rise_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0683313, 0.164104, 0.372369, 0.724496, 1.43", \
            "0.0686439, 0.164237, 0.372366, 0.724518, 1.42999", \
            "0.0687568, 0.164083, 0.3724, 0.724513, 1.43", \
            "0.0686831, 0.164244, 0.372328, 0.724508, 1.43", \
            "0.0685805, 0.164202, 0.372365, 0.724498, 1.43001" \
          ) ;
        }
        cell_fall (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.482481, 0.561322, 0.70854, 0.951106, 1.43509", \
            "0.500151, 0.578987, 0.726189, 0.968754, 1.45273", \
            "0.545521, 0.624351, 0.771563, 1.01411, 1.4981", \
            "0.620544, 0.699374, 0.846577, 1.08914, 1.57312", \
            "0.739896, 0.818731, 0.965958, 1.20851, 1.69249" \
          ) ;
        }
        fall_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0613454, 0.152426, 0.345772, 0.672677, 1.32842", \
            "0.0617641, 0.15254, 0.34578, 0.672671, 1.32844", \
            "0.0611638, 0.15252, 0.345814, 0.672697, 1.32843", \
            "0.0618065, 0.152376, 0.345832, 0.672684, 1.32844", \
            "0.0615259, 0.152582, 0.345776, 0.672689, 1.32844" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "CLK" ;
        rise_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.599967, 0.599493, 0.599895, 0.600234, 0.594816", \
            "0.599841, 0.599067, 0.599766, 0.599796, 0.595452", \
            "0.614298, 0.613962, 0.614223, 0.61473, 0.611994", \
            "0.671757, 0.671256, 0.671688, 0.672081, 0.671421", \
            "0.834228, 0.833766, 0.834162, 0.834564, 0.834855" \
          ) ;
        }
        fall_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.536613, 0.537504, 0.538005, 0.538827, 0.538833", \
            "0.536289, 0.537183, 0.537708, 0.538224, 0.538515", \
            "0.550119, 0.550608, 0.551442, 0.551958, 0.552381", \
            "0.600927, 0.601539, 0.602316, 0.602823, 0.603132", \
            "0.747231, 0.747879, 0.748671, 0.749163, 0.749481" \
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
      capacitance : 0.00562817 ;
      rise_capacitance : 0.00561557 ;
      fall_capacitance : 0.00562817 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.828125, 0.769531, 0.671875", \
            "0.896484, 0.837891, 0.740234", \
            "1.21875, 1.16016, 1.0625" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.974609, 0.935547, 0.896484", \
            "1.05273, 1.01367, 0.974609", \
            "1.44336, 1.4043, 1.35547" \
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
            "-0.25, -0.25, -0.298828", \
            "-0.318359, -0.328125, -0.367188", \
            "-0.630859, -0.640625, -0.689453" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "-0.367188, -0.367188, -0.445312", \
            "-0.455078, -0.445312, -0.523438", \
            "-0.835938, -0.826172, -0.904297" \
          ) ;
        }
      }
    }
    pin (CLK) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.0119708 ;
      rise_capacitance : 0.0119708 ;
      fall_capacitance : 0.0119188 ;
      clock : true ;
      timing () {
        related_pin : "CLK" ;
        timing_type : min_pulse_width ;
        rise_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("1.4728, 1.5332, 1.75") ;
        }
        fall_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("1.52935, 1.54932, 1.75") ;
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.222084") ;
        }
        fall_power (scalar) {
          values ("0.332511") ;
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
            "0.599265, 0.680183, 0.828643, 1.07352, 1.56179", \
            "0.616865, 0.697793, 0.846236, 1.09108, 1.57934", \
            "0.664177, 0.745134, 0.89356, 1.1384, 1.62664", \
            "0.754066, 0.834973, 0.983371, 1.2282, 1.71642", \
            "0.904268, 0.985067, 1.13342, 1.37822, 1.8664" \
          ) ;
        }
        rise_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0736011, 0.168149, 0.374565, 0.725818, 1.43077", \
            "0.074066, 0.168298, 0.374603, 0.725838, 1.43077", \
            "0.0736984, 0.168264, 0.374614, 0.725826, 1.43078", \
            "0.0738197, 0.168244, 0.374573, 0.725799, 1.43078", \
            "0.0735673, 0.168114, 0.374525, 0.725785, 1.43077" \
          ) ;
        }
        cell_fall (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.531243, 0.61063, 0.758029, 1.00132, 1.4859", \
            "0.54877, 0.628164, 0.775554, 1.01883, 1.50341", \
            "0.594671, 0.674054, 0.821442, 1.0647, 1.54928", \
            "0.673691, 0.753084, 0.900466, 1.14372, 1.62829", \
            "0.800127, 0.879546, 1.02693, 1.27017, 1.75474" \
          ) ;
        }
        fall_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0633647, 0.153703, 0.347025, 0.674401, 1.32982", \
            "0.0636263, 0.15383, 0.347031, 0.674387, 1.32984", \
            "0.0634164, 0.153783, 0.347053, 0.674418, 1.32984", \
            "0.0634719, 0.153793, 0.34706, 0.674423, 1.32984", \
            "0.0632241, 0.153868, 0.347041, 0.67443, 1.32988" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "CLK" ;
        rise_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.761751, 0.760989, 0.761439, 0.762048, 0.756591", \
            "0.761436, 0.760353, 0.761073, 0.761406, 0.757116", \
            "0.774441, 0.773757, 0.774027, 0.774768, 0.772239", \
            "0.830904, 0.830112, 0.830517, 0.831105, 0.830745", \
            "0.993633, 0.992835, 0.993156, 0.99369, 0.994287" \
          ) ;
        }
        fall_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.738741, 0.739584, 0.740253, 0.741249, 0.741555", \
            "0.738123, 0.738936, 0.739581, 0.740262, 0.740868", \
            "0.750822, 0.751209, 0.752094, 0.752769, 0.753426", \
            "0.801261, 0.801696, 0.802578, 0.803232, 0.803727", \
            "0.950523, 0.950976, 0.95181, 0.952404, 0.952839" \
          ) ;
        }
      }
    }
  }
}
