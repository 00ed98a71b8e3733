/* Delay tables whose entries name their arc, input, row and column, T.Pij. */

library (ucan_case_typ) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  lu_table_template (TIMING_DELAY_3x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.0186, 0.0966, 0.174");
    index_2 ("0.001, 0.0234, 0.039");
  }
  cell (ucan_ha_1) {
    area : 18.144;
    pin (CO) {
      direction : "output";
      function : "(A&B)";
      timing () {
        related_pin : "A";
        sdf_cond : "(B == 1'b1)";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "5.100, 5.101, 5.102", \
            "5.110, 5.111, 5.112", \
            "5.120, 5.121, 5.122" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "6.100, 6.101, 6.102", \
            "6.110, 6.111, 6.112", \
            "6.120, 6.121, 6.122" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "1.100, 1.101, 1.102", \
            "1.110, 1.111, 1.112", \
            "1.120, 1.121, 1.122" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "2.100, 2.101, 2.102", \
            "2.110, 2.111, 2.112", \
            "2.120, 2.121, 2.122" \
          );
        }
      }
      timing () {
        related_pin : "B";
        sdf_cond : "(A == 1'b1)";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "5.200, 5.201, 5.202", \
            "5.210, 5.211, 5.212", \
            "5.220, 5.221, 5.222" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "6.200, 6.201, 6.202", \
            "6.210, 6.211, 6.212", \
            "6.220, 6.221, 6.222" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "1.200, 1.201, 1.202", \
            "1.210, 1.211, 1.212", \
            "1.220, 1.221, 1.222" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "2.200, 2.201, 2.202", \
            "2.210, 2.211, 2.212", \
            "2.220, 2.221, 2.222" \
          );
        }
      }
    }
    pin (S) {
      direction : "output";
      function : "(A^B)";
      timing () {
        related_pin : "A";
        sdf_cond : "(B == 1'b0)";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!B";
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "5.100, 5.101, 5.102", \
            "5.110, 5.111, 5.112", \
            "5.120, 5.121, 5.122" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "6.100, 6.101, 6.102", \
            "6.110, 6.111, 6.112", \
            "6.120, 6.121, 6.122" \
          );
        }
      }
      timing () {
        related_pin : "A";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "3.100, 3.101, 3.102", \
            "3.110, 3.111, 3.112", \
            "3.120, 3.121, 3.122" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "4.100, 4.101, 4.102", \
            "4.110, 4.111, 4.112", \
            "4.120, 4.121, 4.122" \
          );
        }
      }
      timing () {
        related_pin : "A";
        sdf_cond : "(B == 1'b1)";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "B";
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "7.100, 7.101, 7.102", \
            "7.110, 7.111, 7.112", \
            "7.120, 7.121, 7.122" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "8.100, 8.101, 8.102", \
            "8.110, 8.111, 8.112", \
            "8.120, 8.121, 8.122" \
          );
        }
      }
      timing () {
        related_pin : "B";
        timing_sense : non_unate;
        timing_type : combinational;
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "3.200, 3.201, 3.202", \
            "3.210, 3.211, 3.212", \
            "3.220, 3.221, 3.222" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "4.200, 4.201, 4.202", \
            "4.210, 4.211, 4.212", \
            "4.220, 4.221, 4.222" \
          );
        }
      }
      timing () {
        related_pin : "B";
        sdf_cond : "(A == 1'b0)";
        timing_sense : positive_unate;
        timing_type : combinational;
        when : "!A";
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "5.200, 5.201, 5.202", \
            "5.210, 5.211, 5.212", \
            "5.220, 5.221, 5.222" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "6.200, 6.201, 6.202", \
            "6.210, 6.211, 6.212", \
            "6.220, 6.221, 6.222" \
          );
        }
      }
      timing () {
        related_pin : "B";
        sdf_cond : "(A == 1'b1)";
        timing_sense : negative_unate;
        timing_type : combinational;
        when : "A";
        cell_rise (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "7.200, 7.201, 7.202", \
            "7.210, 7.211, 7.212", \
            "7.220, 7.221, 7.222" \
          );
        }
        cell_fall (TIMING_DELAY_3x3) {
          index_1 ("0.0186, 0.0966, 0.174");
          index_2 ("0.001, 0.0234, 0.039");
          values ( \
            "8.200, 8.201, 8.202", \
            "8.210, 8.211, 8.212", \
            "8.220, 8.221, 8.222" \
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
      capacitance : 0.002;
    }
  }
}
