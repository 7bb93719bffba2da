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
    area : 146.7648 ;
    cell_leakage_power : 9.9046 ;
    leakage_power () {
      when : "!D & !CLK & !Q" ;
      value : 10.018 ;
    }
    leakage_power () {
      when : "!D & !CLK & Q" ;
      value : 11.1501 ;
    }
    leakage_power () {
      when : "!D & CLK & !Q" ;
      value : 8.48992 ;
    }
    leakage_power () {
      when : "!D & CLK & Q" ;
      value : 9.95177 ;
    }
    leakage_power () {
      when : "D & !CLK & !Q" ;
      value : 10.554 ;
    }
    leakage_power () {
      when : "D & !CLK & Q" ;
      value : 7.89662 ;
    }
    leakage_power () {
      when : "D & CLK & !Q" ;
      value : 11.7518 ;
    }
    leakage_power () {
      when : "D & CLK & Q" ;
      value : 9.42455 ;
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
      rise_capacitance : 0.00589367 ;
      fall_capacitance : 0.00591612 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.365671, 0.326477, 0.307738", \
            "0.435612, 0.406184, 0.37737", \
            "0.763376, 0.725864, 0.706816" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.412842, 0.37928, 0.345017", \
            "0.506779, 0.473217, 0.438955", \
            "0.90942, 0.869869, 0.845372" \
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
            "-0.148798, -0.160954, -0.200635", \
            "-0.21873, -0.230886, -0.270567", \
            "-0.49976, -0.527168, -0.584245" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "-0.19508, -0.185315, -0.204201", \
            "-0.286507, -0.276742, -0.295628", \
            "-0.689348, -0.691882, -0.710768" \
          ) ;
        }
      }
    }
    pin (CLK) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.012742 ;
      rise_capacitance : 0.0126294 ;
      fall_capacitance : 0.012742 ;
      clock : true ;
      timing () {
        related_pin : "CLK" ;
        timing_type : min_pulse_width ;
        rise_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("0.219141, 0.4375, 1.75") ;
        }
        fall_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("0.464453, 0.481918, 1.75") ;
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.224931") ;
        }
        fall_power (scalar) {
          values ("0.367729") ;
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
            "0.340759, 0.390893, 0.486047, 0.643241, 0.957312", \
            "0.357216, 0.407329, 0.502179, 0.659358, 0.97345", \
            "0.395551, 0.44567, 0.540623, 0.698149, 1.01198", \
            "0.453471, 0.503538, 0.59877, 0.756036, 1.06948", \
            "0.541724, 0.591801, 0.686758, 0.843669, 1.15755" \
          ) ;
        }
        rise_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0437626, 0.10439, 0.237062, 0.461404, 0.91008", \
            "0.0446199, 0.104481, 0.237243, 0.461783, 0.910569", \
            "0.0445599, 0.104502, 0.237219, 0.461353, 0.910103", \
            "0.0440898, 0.104524, 0.237014, 0.461347, 0.910564", \
            "0.0441396, 0.10456, 0.237238, 0.461782, 0.910158" \
          ) ;
        }
        cell_fall (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.328079, 0.38252, 0.485824, 0.655774, 0.995183", \
            "0.344432, 0.398884, 0.502045, 0.671487, 1.01134", \
            "0.37976, 0.434197, 0.537535, 0.707217, 1.0465", \
            "0.430294, 0.484764, 0.588026, 0.757873, 1.09737", \
            "0.501575, 0.556038, 0.659347, 0.829521, 1.16883" \
          ) ;
        }
        fall_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0416053, 0.103265, 0.236069, 0.460676, 0.910787", \
            "0.0419037, 0.103359, 0.236381, 0.461027, 0.910766", \
            "0.0416513, 0.103323, 0.236397, 0.460842, 0.910675", \
            "0.0418557, 0.103477, 0.236238, 0.461129, 0.910847", \
            "0.0416082, 0.10345, 0.236383, 0.461157, 0.91096" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "CLK" ;
        rise_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.711397, 0.710536, 0.71115, 0.708959, 0.709516", \
            "0.717846, 0.716882, 0.716744, 0.718182, 0.719684", \
            "0.763501, 0.76263, 0.76326, 0.767227, 0.768091", \
            "0.893627, 0.892703, 0.893234, 0.892505, 0.893218", \
            "1.24319, 1.2422, 1.24271, 1.24174, 1.24304" \
          ) ;
        }
        fall_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.664356, 0.665356, 0.667306, 0.665567, 0.66532", \
            "0.672114, 0.672223, 0.672695, 0.675005, 0.674893", \
            "0.713513, 0.713896, 0.716282, 0.716354, 0.71941", \
            "0.832702, 0.832907, 0.834728, 0.833926, 0.835491", \
            "1.15427, 1.15466, 1.15608, 1.15712, 1.15623" \
          ) ;
        }
      }
    }
  }

  cell (ixw_dff_fb) {
    area : 193.9392 ;
    /* The cell needs its clock: each leakage state is taken with the floating feedback nodes held where a write leaves them. */
    cell_leakage_power : 10.0236 ;
    leakage_power () {
      when : "!D & !CLK & !Q" ;
      value : 10.226 ;
    }
    leakage_power () {
      when : "!D & !CLK & Q" ;
      value : 11.2082 ;
    }
    leakage_power () {
      when : "!D & CLK & !Q" ;
      value : 8.53172 ;
    }
    leakage_power () {
      when : "!D & CLK & Q" ;
      value : 10.1599 ;
    }
    leakage_power () {
      when : "D & !CLK & !Q" ;
      value : 10.7342 ;
    }
    leakage_power () {
      when : "D & !CLK & Q" ;
      value : 7.92564 ;
    }
    leakage_power () {
      when : "D & CLK & !Q" ;
      value : 11.782 ;
    }
    leakage_power () {
      when : "D & CLK & Q" ;
      value : 9.62099 ;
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
      capacitance : 0.00591652 ;
      rise_capacitance : 0.00589379 ;
      fall_capacitance : 0.00591652 ;
      timing () {
        related_pin : "CLK" ;
        timing_type : setup_rising ;
        rise_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.533018, 0.486651, 0.457294", \
            "0.603866, 0.5575, 0.528142", \
            "0.929549, 0.883182, 0.847546" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "0.59375, 0.566305, 0.560215", \
            "0.680479, 0.662799, 0.656709", \
            "1.08823, 1.06213, 1.06581" \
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
            "-0.196899, -0.203578, -0.253006", \
            "-0.266578, -0.273258, -0.322685", \
            "-0.565858, -0.585787, -0.644511" \
          ) ;
        }
        fall_constraint (constraint_template) {
          index_1 ("0.05, 0.25, 1") ;
          index_2 ("0.05, 0.25, 1") ;
          values ( \
            "-0.183856, -0.17409, -0.196759", \
            "-0.273611, -0.263845, -0.286514", \
            "-0.67541, -0.672187, -0.704479" \
          ) ;
        }
      }
    }
    pin (CLK) {
      direction : input ;
      related_power_pin : VDD ;
      related_ground_pin : VSS ;
      capacitance : 0.0124471 ;
      rise_capacitance : 0.0123396 ;
      fall_capacitance : 0.0124471 ;
      clock : true ;
      timing () {
        related_pin : "CLK" ;
        timing_type : min_pulse_width ;
        rise_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("0.987181, 1.05569, 1.75") ;
        }
        fall_constraint (pulse_template) {
          index_1 ("0.05, 0.25, 1") ;
          values ("1.02361, 1.04698, 1.75") ;
        }
      }
      internal_power () {
        rise_power (scalar) {
          values ("0.271029") ;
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
            "0.370967, 0.422131, 0.517879, 0.675593, 0.989741", \
            "0.386848, 0.438275, 0.533928, 0.691035, 1.00553", \
            "0.426743, 0.478126, 0.573815, 0.731467, 1.0459", \
            "0.489787, 0.541101, 0.636698, 0.794159, 1.10841", \
            "0.586966, 0.638208, 0.733757, 0.891077, 1.20528" \
          ) ;
        }
        rise_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0464334, 0.106483, 0.238346, 0.462241, 0.910684", \
            "0.0469261, 0.10669, 0.238515, 0.462237, 0.910746", \
            "0.0467612, 0.106661, 0.238507, 0.462327, 0.910598", \
            "0.0467376, 0.106546, 0.238533, 0.462392, 0.910925", \
            "0.0473414, 0.106631, 0.238453, 0.462457, 0.910618" \
          ) ;
        }
        cell_fall (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.361965, 0.416931, 0.520462, 0.690979, 1.03082", \
            "0.37818, 0.433111, 0.536571, 0.706459, 1.04637", \
            "0.414861, 0.469794, 0.573249, 0.743483, 1.08316", \
            "0.468575, 0.523505, 0.62706, 0.797198, 1.13697", \
            "0.54607, 0.601031, 0.704517, 0.874789, 1.21448" \
          ) ;
        }
        fall_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.0429942, 0.104378, 0.237131, 0.461975, 0.911224", \
            "0.0432784, 0.104489, 0.237054, 0.462107, 0.911435", \
            "0.043296, 0.104535, 0.237308, 0.462332, 0.91148", \
            "0.0433077, 0.104551, 0.237277, 0.462076, 0.911749", \
            "0.043246, 0.104424, 0.237283, 0.461885, 0.911725" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "CLK" ;
        rise_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.886189, 0.883509, 0.884261, 0.88309, 0.887357", \
            "0.889607, 0.888617, 0.888281, 0.890931, 0.893056", \
            "0.933131, 0.931963, 0.932801, 0.93555, 0.940041", \
            "1.06303, 1.06226, 1.06324, 1.06363, 1.06501", \
            "1.41667, 1.41555, 1.4161, 1.41685, 1.41844" \
          ) ;
        }
        fall_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.05, 0.1, 0.2") ;
          values ( \
            "0.895676, 0.896626, 0.898623, 0.898012, 0.897659", \
            "0.902312, 0.902474, 0.903012, 0.905609, 0.906757", \
            "0.941988, 0.94219, 0.944166, 0.94678, 0.948205", \
            "1.06153, 1.06163, 1.06385, 1.06276, 1.06349", \
            "1.39246, 1.39246, 1.39412, 1.39484, 1.39577" \
          ) ;
        }
      }
    }
  }
}
