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
      capacitance : 0.0054744 ;
      rise_capacitance : 0.0054744 ;
      fall_capacitance : 0.00547303 ;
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
            "0.1769, 0.207049, 0.267249, 0.382131, 0.68845", \
            "0.194307, 0.224433, 0.284558, 0.399415, 0.705762", \
            "0.2424, 0.272222, 0.331872, 0.446391, 0.752644", \
            "0.327156, 0.36004, 0.422955, 0.538341, 0.843673", \
            "0.457321, 0.495756, 0.56682, 0.687847, 0.993226" \
          ) ;
        }
        rise_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.06, 0.15, 0.4") ;
          values ( \
            "0.0452437, 0.0718573, 0.136172, 0.286633, 0.723614", \
            "0.045318, 0.0719083, 0.136216, 0.286647, 0.723616", \
            "0.0461707, 0.0726456, 0.136797, 0.28686, 0.723634", \
            "0.0575347, 0.0842016, 0.146001, 0.290802, 0.723983", \
            "0.0772691, 0.106186, 0.168658, 0.305557, 0.728226" \
          ) ;
        }
        cell_fall (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.06, 0.15, 0.4") ;
          values ( \
            "0.186235, 0.217666, 0.280245, 0.396524, 0.700816", \
            "0.204638, 0.236016, 0.298516, 0.414781, 0.719104", \
            "0.253696, 0.284752, 0.346763, 0.462749, 0.767007", \
            "0.341898, 0.375202, 0.439586, 0.556368, 0.859701", \
            "0.483376, 0.521455, 0.59254, 0.713561, 1.01672" \
          ) ;
        }
        fall_transition (delay_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.06, 0.15, 0.4") ;
          values ( \
            "0.0454124, 0.0721481, 0.13275, 0.270414, 0.673535", \
            "0.0454676, 0.0722052, 0.132805, 0.270431, 0.673538", \
            "0.0461124, 0.0728566, 0.133398, 0.270702, 0.673569", \
            "0.0561731, 0.0831719, 0.142154, 0.275049, 0.674126", \
            "0.0746897, 0.104076, 0.163397, 0.289209, 0.6792" \
          ) ;
        }
      }
      internal_power () {
        related_pin : "A" ;
        rise_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.06, 0.15, 0.4") ;
          values ( \
            "0.150405, 0.143286, 0.141003, 0.141894, 0.14322", \
            "0.150138, 0.142947, 0.140418, 0.14124, 0.14271", \
            "0.159267, 0.150876, 0.146106, 0.145431, 0.14664", \
            "0.202254, 0.187812, 0.176148, 0.169569, 0.16704", \
            "0.310614, 0.287187, 0.263883, 0.246654, 0.23445" \
          ) ;
        }
        fall_power (energy_template) {
          index_1 ("0.04, 0.1, 0.25, 0.6, 1.5") ;
          index_2 ("0.005, 0.02, 0.06, 0.15, 0.4") ;
          values ( \
            "0.200074, 0.193121, 0.190199, 0.190533, 0.19145", \
            "0.199827, 0.192737, 0.189557, 0.189867, 0.19093", \
            "0.20779, 0.199598, 0.194376, 0.19341, 0.194326", \
            "0.247673, 0.234866, 0.223087, 0.216339, 0.213576", \
            "0.350607, 0.331101, 0.308898, 0.291398, 0.278785" \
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
}
