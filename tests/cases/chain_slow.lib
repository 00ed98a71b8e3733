/* Linear delay tables, base + slew + 10 x load, and flat transitions, for the chain's rated period. */

library (ucan_case_slow) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  lu_table_template (TIMING_DELAY_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.01, 0.51");
    index_2 ("0.001, 0.011");
  }
  cell (ucan_fa14_1) {
    area : 36.288;
    pin (CO) {
      direction : "output";
      function : "((A&B)|(A&CI)|(B&CI))";
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.01, 0.51");
          index_2 ("0.001, 0.011");
          values ( \
            "0.300, 0.400", \
            "0.800, 0.900" \
          );
        }
        rise_transition (TIMING_DELAY_2x2) {
          index_1 ("0.01, 0.51");
          index_2 ("0.001, 0.011");
          values ( \
            "0.410, 0.410", \
            "0.410, 0.410" \
          );
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.01, 0.51");
          index_2 ("0.001, 0.011");
          values ( \
            "0.280, 0.380", \
            "0.780, 0.880" \
          );
        }
        fall_transition (TIMING_DELAY_2x2) {
          index_1 ("0.01, 0.51");
          index_2 ("0.001, 0.011");
          values ( \
            "0.060, 0.060", \
            "0.060, 0.060" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.01, 0.51");
          index_2 ("0.001, 0.011");
          values ( \
            "0.240, 0.340", \
            "0.740, 0.840" \
          );
        }
        rise_transition (TIMING_DELAY_2x2) {
          index_1 ("0.01, 0.51");
          index_2 ("0.001, 0.011");
          values ( \
            "0.410, 0.410", \
            "0.410, 0.410" \
          );
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.01, 0.51");
          index_2 ("0.001, 0.011");
          values ( \
            "0.260, 0.360", \
            "0.760, 0.860" \
          );
        }
        fall_transition (TIMING_DELAY_2x2) {
          index_1 ("0.01, 0.51");
          index_2 ("0.001, 0.011");
          values ( \
            "0.060, 0.060", \
            "0.060, 0.060" \
          );
        }
      }
      timing () {
        related_pin : "CI";
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.01, 0.51");
          index_2 ("0.001, 0.011");
          values ( \
            "0.170, 0.270", \
            "0.670, 0.770" \
          );
        }
        rise_transition (TIMING_DELAY_2x2) {
          index_1 ("0.01, 0.51");
          index_2 ("0.001, 0.011");
          values ( \
            "0.410, 0.410", \
            "0.410, 0.410" \
          );
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.01, 0.51");
          index_2 ("0.001, 0.011");
          values ( \
            "0.200, 0.300", \
            "0.700, 0.800" \
          );
        }
        fall_transition (TIMING_DELAY_2x2) {
          index_1 ("0.01, 0.51");
          index_2 ("0.001, 0.011");
          values ( \
            "0.060, 0.060", \
            "0.060, 0.060" \
          );
        }
      }
    }
    pin (S) {
      direction : "output";
      function : "(A^B^CI)";
      timing () {
        related_pin : "A";
        when : "B";
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.01, 0.51");
          index_2 ("0.001, 0.011");
          values ( \
            "0.320, 0.420", \
            "0.820, 0.920" \
          );
        }
        rise_transition (TIMING_DELAY_2x2) {
          index_1 ("0.01, 0.51");
          index_2 ("0.001, 0.011");
          values ( \
            "0.110, 0.110", \
            "0.110, 0.110" \
          );
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.01, 0.51");
          index_2 ("0.001, 0.011");
          values ( \
            "0.340, 0.440", \
            "0.840, 0.940" \
          );
        }
        fall_transition (TIMING_DELAY_2x2) {
          index_1 ("0.01, 0.51");
          index_2 ("0.001, 0.011");
          values ( \
            "0.210, 0.210", \
            "0.210, 0.210" \
          );
        }
      }
      timing () {
        related_pin : "A";
        when : "!B";
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.01, 0.51");
          index_2 ("0.001, 0.011");
          values ( \
            "0.320, 0.420", \
            "0.820, 0.920" \
          );
        }
        rise_transition (TIMING_DELAY_2x2) {
          index_1 ("0.01, 0.51");
          index_2 ("0.001, 0.011");
          values ( \
            "0.110, 0.110", \
            "0.110, 0.110" \
          );
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.01, 0.51");
          index_2 ("0.001, 0.011");
          values ( \
            "0.370, 0.470", \
            "0.870, 0.970" \
          );
        }
        fall_transition (TIMING_DELAY_2x2) {
          index_1 ("0.01, 0.51");
          index_2 ("0.001, 0.011");
          values ( \
            "0.210, 0.210", \
            "0.210, 0.210" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.01, 0.51");
          index_2 ("0.001, 0.011");
          values ( \
            "0.320, 0.420", \
            "0.820, 0.920" \
          );
        }
        rise_transition (TIMING_DELAY_2x2) {
          index_1 ("0.01, 0.51");
          index_2 ("0.001, 0.011");
          values ( \
            "0.110, 0.110", \
            "0.110, 0.110" \
          );
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.01, 0.51");
          index_2 ("0.001, 0.011");
          values ( \
            "0.350, 0.450", \
            "0.850, 0.950" \
          );
        }
        fall_transition (TIMING_DELAY_2x2) {
          index_1 ("0.01, 0.51");
          index_2 ("0.001, 0.011");
          values ( \
            "0.210, 0.210", \
            "0.210, 0.210" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.01, 0.51");
          index_2 ("0.001, 0.011");
          values ( \
            "0.220, 0.320", \
            "0.720, 0.820" \
          );
        }
        rise_transition (TIMING_DELAY_2x2) {
          index_1 ("0.01, 0.51");
          index_2 ("0.001, 0.011");
          values ( \
            "0.110, 0.110", \
            "0.110, 0.110" \
          );
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.01, 0.51");
          index_2 ("0.001, 0.011");
          values ( \
            "0.270, 0.370", \
            "0.770, 0.870" \
          );
        }
        fall_transition (TIMING_DELAY_2x2) {
          index_1 ("0.01, 0.51");
          index_2 ("0.001, 0.011");
          values ( \
            "0.210, 0.210", \
            "0.210, 0.210" \
          );
        }
      }
      timing () {
        related_pin : "CI";
        timing_type : combinational;
        cell_rise (TIMING_DELAY_2x2) {
          index_1 ("0.01, 0.51");
          index_2 ("0.001, 0.011");
          values ( \
            "0.120, 0.220", \
            "0.620, 0.720" \
          );
        }
        rise_transition (TIMING_DELAY_2x2) {
          index_1 ("0.01, 0.51");
          index_2 ("0.001, 0.011");
          values ( \
            "0.110, 0.110", \
            "0.110, 0.110" \
          );
        }
        cell_fall (TIMING_DELAY_2x2) {
          index_1 ("0.01, 0.51");
          index_2 ("0.001, 0.011");
          values ( \
            "0.140, 0.240", \
            "0.640, 0.740" \
          );
        }
        fall_transition (TIMING_DELAY_2x2) {
          index_1 ("0.01, 0.51");
          index_2 ("0.001, 0.011");
          values ( \
            "0.210, 0.210", \
            "0.210, 0.210" \
          );
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.002;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.006;
    }
    pin (CI) {
      direction : "input";
      capacitance : 0.004;
    }
  }
}
