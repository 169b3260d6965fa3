/* ============================================================================
   verilog_cells.lib: a small hand-written Liberty for char/verilog.tcl
   ============================================================================
   A test input of tests/verilog.test, not a characterised library: its numbers
   are made up so that each entry can be told apart. The template's index is
   3 x 3; its middle point, the one the generator reads, is slew 0.2 ns and
   load 0.02 pF. uxel_lsup_x1's arc carries two more slew points (0.15, 0.17)
   as a table that bends would, so its own middle slew is 0.17 and the stated
   point is its fourth row: cell_rise 0.412, cell_fall 0.387 (IN => OUT).
   uxel_isoand_x1: A => Y 0.225 / 0.146, ISO => Y (negative unate) 0.231 /
   0.118. uxel_lsdn_x1 is left out on purpose. */
library (verilog_cells) {
  delay_model : table_lookup;
  time_unit : "1ns";
  capacitive_load_unit (1,pf);
  voltage_map (VDD, 1.2);
  voltage_map (VDDH, 3.3);
  voltage_map (VSS, 0);
  lu_table_template (delay_template) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2, 0.4");
    index_2 ("0.01, 0.02, 0.04");
  }
  cell (uxel_lsup_x1) {
    area : 65.3184;
    pin (IN) {
      direction : input;
      capacitance : 0.002;
    }
    pin (OUT) {
      direction : output;
      function : "IN";
      timing () {
        related_pin : "IN";
        timing_sense : positive_unate;
        timing_type : combinational;
        cell_rise (delay_template) {
          index_1 ("0.1, 0.15, 0.17, 0.2, 0.4");
          index_2 ("0.01, 0.02, 0.04");
          values ( \
            "0.301, 0.352, 0.453", \
            "0.311, 0.362, 0.463", \
            "0.321, 0.372, 0.473", \
            "0.361, 0.412, 0.513", \
            "0.461, 0.512, 0.613" \
          );
        }
        cell_fall (delay_template) {
          index_1 ("0.1, 0.15, 0.17, 0.2, 0.4");
          index_2 ("0.01, 0.02, 0.04");
          values ( \
            "0.272, 0.327, 0.434", \
            "0.282, 0.337, 0.444", \
            "0.292, 0.347, 0.454", \
            "0.332, 0.387, 0.494", \
            "0.432, 0.487, 0.594" \
          );
        }
      }
    }
  }
  cell (uxel_isoand_x1) {
    area : 18.144;
    pin (A) {
      direction : input;
    }
    pin (ISO) {
      direction : input;
    }
    pin (Y) {
      direction : output;
      function : "A&!ISO";
      timing () {
        related_pin : "A";
        timing_sense : positive_unate;
        cell_rise (delay_template) {
          values ("0.105, 0.155, 0.255", "0.125, 0.225, 0.275", "0.165, 0.215, 0.315");
        }
        cell_fall (delay_template) {
          values ("0.076, 0.106, 0.166", "0.086, 0.146, 0.176", "0.106, 0.136, 0.196");
        }
      }
      timing () {
        related_pin : "ISO";
        timing_sense : negative_unate;
        cell_rise (delay_template) {
          values ("0.111, 0.161, 0.261", "0.131, 0.231, 0.281", "0.171, 0.221, 0.321");
        }
        cell_fall (delay_template) {
          values ("0.048, 0.078, 0.138", "0.058, 0.118, 0.148", "0.078, 0.108, 0.168");
        }
      }
    }
  }
  cell (uxel_tapdh) {
    area : 12.7;
  }
  cell (uxel_filldh) {
    area : 3.6;
  }
}
