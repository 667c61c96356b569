library ("map_cells") {
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1.0, "pf");
  nom_process : 1.0;
  nom_temperature : 25.0;
  nom_voltage : 1.8;
  input_threshold_pct_fall : 50.0;
  input_threshold_pct_rise : 50.0;
  output_threshold_pct_fall : 50.0;
  output_threshold_pct_rise : 50.0;
  slew_lower_threshold_pct_fall : 20.0;
  slew_lower_threshold_pct_rise : 20.0;
  slew_upper_threshold_pct_fall : 80.0;
  slew_upper_threshold_pct_rise : 80.0;
  lu_table_template ("delay_3_3") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("0.01, 0.1, 1.0");
    index_2 ("0.001, 0.01, 0.1");
  }

  /* INVERTER */
  cell ("map_inv") {
    area : 4.0;
    pin ("A") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("Y") {
      direction : "output";
      function : "!A";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_3_3") {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0270, 0.0630, 0.4230", "0.0540, 0.0900, 0.4500", "0.3240, 0.3600, 0.7200");
        }
        cell_fall ("delay_3_3") {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0213, 0.0465, 0.2985", "0.0438, 0.0690, 0.3210", "0.2688, 0.2940, 0.5460");
        }
        rise_transition ("delay_3_3") {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0190, 0.0910, 0.8110", "0.0280, 0.1000, 0.8200", "0.1180, 0.1900, 0.9100");
        }
        fall_transition ("delay_3_3") {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0166, 0.0670, 0.5710", "0.0256, 0.0760, 0.5800", "0.1156, 0.1660, 0.6700");
        }
      }
    }
  }

  /* BUFFER */
  cell ("map_buf") {
    area : 5.0;
    pin ("A") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("X") {
      direction : "output";
      function : "A";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_3_3") {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0550, 0.0730, 0.2530", "0.0820, 0.1000, 0.2800", "0.3520, 0.3700, 0.5500");
        }
        cell_fall ("delay_3_3") {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0439, 0.0565, 0.1825", "0.0664, 0.0790, 0.2050", "0.2914, 0.3040, 0.4300");
        }
        rise_transition ("delay_3_3") {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0150, 0.0510, 0.4110", "0.0240, 0.0600, 0.4200", "0.1140, 0.1500, 0.5100");
        }
        fall_transition ("delay_3_3") {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0138, 0.0390, 0.2910", "0.0228, 0.0480, 0.3000", "0.1128, 0.1380, 0.3900");
        }
      }
    }
  }

  /* NAND */
  cell ("map_nand2") {
    area : 5.0;
    pin ("A") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("Y") {
      direction : "output";
      function : "!(A&B)";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_3_3") {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0380, 0.0830, 0.5330", "0.0650, 0.1100, 0.5600", "0.3350, 0.3800, 0.8300");
        }
        cell_fall ("delay_3_3") {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0300, 0.0615, 0.3765", "0.0525, 0.0840, 0.3990", "0.2775, 0.3090, 0.6240");
        }
        rise_transition ("delay_3_3") {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0210, 0.1110, 1.0110", "0.0300, 0.1200, 1.0200", "0.1200, 0.2100, 1.1100");
        }
        fall_transition ("delay_3_3") {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0180, 0.0810, 0.7110", "0.0270, 0.0900, 0.7200", "0.1170, 0.1800, 0.8100");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_3_3") {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0380, 0.0830, 0.5330", "0.0650, 0.1100, 0.5600", "0.3350, 0.3800, 0.8300");
        }
        cell_fall ("delay_3_3") {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0300, 0.0615, 0.3765", "0.0525, 0.0840, 0.3990", "0.2775, 0.3090, 0.6240");
        }
        rise_transition ("delay_3_3") {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0210, 0.1110, 1.0110", "0.0300, 0.1200, 1.0200", "0.1200, 0.2100, 1.1100");
        }
        fall_transition ("delay_3_3") {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0180, 0.0810, 0.7110", "0.0270, 0.0900, 0.7200", "0.1170, 0.1800, 0.8100");
        }
      }
    }
  }

  /* NOR */
  cell ("map_nor2") {
    area : 5.0;
    pin ("A") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("Y") {
      direction : "output";
      function : "!(A|B)";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_3_3") {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0500, 0.1130, 0.7430", "0.0770, 0.1400, 0.7700", "0.3470, 0.4100, 1.0400");
        }
        cell_fall ("delay_3_3") {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0394, 0.0835, 0.5245", "0.0619, 0.1060, 0.5470", "0.2869, 0.3310, 0.7720");
        }
        rise_transition ("delay_3_3") {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0250, 0.1510, 1.4110", "0.0340, 0.1600, 1.4200", "0.1240, 0.2500, 1.5100");
        }
        fall_transition ("delay_3_3") {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0208, 0.1090, 0.9910", "0.0298, 0.1180, 1.0000", "0.1198, 0.2080, 1.0900");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("delay_3_3") {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0500, 0.1130, 0.7430", "0.0770, 0.1400, 0.7700", "0.3470, 0.4100, 1.0400");
        }
        cell_fall ("delay_3_3") {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0394, 0.0835, 0.5245", "0.0619, 0.1060, 0.5470", "0.2869, 0.3310, 0.7720");
        }
        rise_transition ("delay_3_3") {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0250, 0.1510, 1.4110", "0.0340, 0.1600, 1.4200", "0.1240, 0.2500, 1.5100");
        }
        fall_transition ("delay_3_3") {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0208, 0.1090, 0.9910", "0.0298, 0.1180, 1.0000", "0.1198, 0.2080, 1.0900");
        }
      }
    }
  }

  /* FULL ADDER */
  cell ("map_fa") {
    area : 20.0;
    pin ("A") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("B") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("CIN") {
      direction : "input";
      capacitance : 0.002;
    }
    pin ("COUT") {
      direction : "output";
      function : "(A&B) | (A&CIN) | (B&CIN)";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_3_3") {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.1590, 0.2130, 0.7530", "0.1860, 0.2400, 0.7800", "0.4560, 0.5100, 1.0500");
        }
        cell_fall ("delay_3_3") {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.1267, 0.1645, 0.5425", "0.1492, 0.1870, 0.5650", "0.3742, 0.4120, 0.7900");
        }
        rise_transition ("delay_3_3") {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0230, 0.1310, 1.2110", "0.0320, 0.1400, 1.2200", "0.1220, 0.2300, 1.3100");
        }
        fall_transition ("delay_3_3") {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0194, 0.0950, 0.8510", "0.0284, 0.1040, 0.8600", "0.1184, 0.1940, 0.9500");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_3_3") {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.1590, 0.2130, 0.7530", "0.1860, 0.2400, 0.7800", "0.4560, 0.5100, 1.0500");
        }
        cell_fall ("delay_3_3") {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.1267, 0.1645, 0.5425", "0.1492, 0.1870, 0.5650", "0.3742, 0.4120, 0.7900");
        }
        rise_transition ("delay_3_3") {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0230, 0.1310, 1.2110", "0.0320, 0.1400, 1.2200", "0.1220, 0.2300, 1.3100");
        }
        fall_transition ("delay_3_3") {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0194, 0.0950, 0.8510", "0.0284, 0.1040, 0.8600", "0.1184, 0.1940, 0.9500");
        }
      }
      timing () {
        related_pin : "CIN";
        timing_sense : "positive_unate";
        timing_type : "combinational";
        cell_rise ("delay_3_3") {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.1590, 0.2130, 0.7530", "0.1860, 0.2400, 0.7800", "0.4560, 0.5100, 1.0500");
        }
        cell_fall ("delay_3_3") {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.1267, 0.1645, 0.5425", "0.1492, 0.1870, 0.5650", "0.3742, 0.4120, 0.7900");
        }
        rise_transition ("delay_3_3") {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0230, 0.1310, 1.2110", "0.0320, 0.1400, 1.2200", "0.1220, 0.2300, 1.3100");
        }
        fall_transition ("delay_3_3") {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0194, 0.0950, 0.8510", "0.0284, 0.1040, 0.8600", "0.1184, 0.1940, 0.9500");
        }
      }
    }
    pin ("SUM") {
      direction : "output";
      function : "A^B^CIN";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : "non_unate";
        timing_type : "combinational";
        cell_rise ("delay_3_3") {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.2090, 0.2630, 0.8030", "0.2360, 0.2900, 0.8300", "0.5060, 0.5600, 1.1000");
        }
        cell_fall ("delay_3_3") {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.1667, 0.2045, 0.5825", "0.1892, 0.2270, 0.6050", "0.4142, 0.4520, 0.8300");
        }
        rise_transition ("delay_3_3") {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0230, 0.1310, 1.2110", "0.0320, 0.1400, 1.2200", "0.1220, 0.2300, 1.3100");
        }
        fall_transition ("delay_3_3") {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0194, 0.0950, 0.8510", "0.0284, 0.1040, 0.8600", "0.1184, 0.1940, 0.9500");
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : "non_unate";
        timing_type : "combinational";
        cell_rise ("delay_3_3") {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.2090, 0.2630, 0.8030", "0.2360, 0.2900, 0.8300", "0.5060, 0.5600, 1.1000");
        }
        cell_fall ("delay_3_3") {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.1667, 0.2045, 0.5825", "0.1892, 0.2270, 0.6050", "0.4142, 0.4520, 0.8300");
        }
        rise_transition ("delay_3_3") {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0230, 0.1310, 1.2110", "0.0320, 0.1400, 1.2200", "0.1220, 0.2300, 1.3100");
        }
        fall_transition ("delay_3_3") {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0194, 0.0950, 0.8510", "0.0284, 0.1040, 0.8600", "0.1184, 0.1940, 0.9500");
        }
      }
      timing () {
        related_pin : "CIN";
        timing_sense : "non_unate";
        timing_type : "combinational";
        cell_rise ("delay_3_3") {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.2090, 0.2630, 0.8030", "0.2360, 0.2900, 0.8300", "0.5060, 0.5600, 1.1000");
        }
        cell_fall ("delay_3_3") {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.1667, 0.2045, 0.5825", "0.1892, 0.2270, 0.6050", "0.4142, 0.4520, 0.8300");
        }
        rise_transition ("delay_3_3") {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0230, 0.1310, 1.2110", "0.0320, 0.1400, 1.2200", "0.1220, 0.2300, 1.3100");
        }
        fall_transition ("delay_3_3") {
          index_1 ("0.01, 0.1, 1.0");
          index_2 ("0.001, 0.01, 0.1");
          values ("0.0194, 0.0950, 0.8510", "0.0284, 0.1040, 0.8600", "0.1184, 0.1940, 0.9500");
        }
      }
    }
  }
}
