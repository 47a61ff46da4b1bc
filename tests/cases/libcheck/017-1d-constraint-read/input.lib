/* 017: 1-D constraint tables */
library (orl12t__tt_025C_1v80) {
  time_unit : "1ns";
  capacitive_load_unit (1, pf);
  leakage_power_unit : "1nW";
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_rise : 90;
  operating_conditions (orl12t__tt_025C_1v80) {
    process : 1; voltage : 1.8; temperature : 25.0;
  }
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("2.00000, 4.00000");
    index_2 ("0.00200, 0.01000");
  }
  lu_table_template (con_2x2) {
    variable_1 : related_pin_transition;
    variable_2 : related_out_total_output_net_capacitance;
    index_1 ("2.00000, 4.00000");
    index_2 ("0.00200, 0.01000");
  }
  lu_table_template (con_2) {
    variable_1 : related_pin_transition;
    index_1 ("2.00000, 4.00000");
  }
  cell (orl12t__salbuf_1) {
    pin (PC) {
      direction : input;
      clock : true;
      capacitance : 0.005400;
    }
    pin (A) {
      direction : input;
      capacitance : 0.001700;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (con_2) {
          index_1 ("2.00000, 4.00000");
          values ("1.40000, 2.60000");
        }
        fall_constraint (con_2) {
          index_1 ("2.00000, 4.00000");
          values ("1.39000, 2.59000");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        /* BOUND cell=orl12t__salbuf_1 pin=A timing_type=hold_rising table=rise_constraint index_1=2.00000 value=0.12500: not a measurement: the cell never failed inside the sweep */
        /* BOUND cell=orl12t__salbuf_1 pin=A timing_type=hold_rising table=fall_constraint index_1=2.00000 value=0.12500: not a measurement: the cell never failed inside the sweep */
        rise_constraint (con_2) {
          index_1 ("2.00000, 4.00000");
          values ("0.12500, 0.25000");
        }
        fall_constraint (con_2) {
          index_1 ("2.00000, 4.00000");
          values ("0.12500, 0.25000");
        }
      }
    }
    pin (AB) {
      direction : input;
      capacitance : 0.001700;
      timing () {
        related_pin : "PC";
        timing_type : setup_rising;
        rise_constraint (con_2) {
          index_1 ("2.00000, 4.00000");
          values ("1.40000, 2.60000");
        }
        fall_constraint (con_2) {
          index_1 ("2.00000, 4.00000");
          values ("1.39000, 2.59000");
        }
      }
      timing () {
        related_pin : "PC";
        timing_type : hold_rising;
        /* BOUND cell=orl12t__salbuf_1 pin=AB timing_type=hold_rising table=rise_constraint index_1=2.00000 value=0.12500: not a measurement: the cell never failed inside the sweep */
        /* BOUND cell=orl12t__salbuf_1 pin=AB timing_type=hold_rising table=fall_constraint index_1=2.00000 value=0.12500: not a measurement: the cell never failed inside the sweep */
        rise_constraint (con_2) {
          index_1 ("2.00000, 4.00000");
          values ("0.12500, 0.25000");
        }
        fall_constraint (con_2) {
          index_1 ("2.00000, 4.00000");
          values ("0.12500, 0.25000");
        }
      }
    }
    pin (OUT) {
      direction : output;
      max_capacitance : 0.010000;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ("0.12500, 0.26300", "0.23800, 0.37100");
        }
        rise_transition (delay_2x2) {
          values ("2.04400, 2.12100", "4.03700, 4.11200");
        }
        cell_fall (delay_2x2) {
          values ("0.12600, 0.26200", "0.23900, 0.37000");
        }
        fall_transition (delay_2x2) {
          values ("2.04400, 2.12200", "4.03700, 4.11300");
        }
      }
    }
    pin (OUTB) {
      direction : output;
      max_capacitance : 0.010000;
      timing () {
        related_pin : "PC";
        timing_type : rising_edge;
        cell_rise (delay_2x2) {
          values ("0.12500, 0.26300", "0.23800, 0.37100");
        }
        rise_transition (delay_2x2) {
          values ("2.04400, 2.12100", "4.03700, 4.11200");
        }
        cell_fall (delay_2x2) {
          values ("0.12600, 0.26200", "0.23900, 0.37000");
        }
        fall_transition (delay_2x2) {
          values ("2.04400, 2.12200", "4.03700, 4.11300");
        }
      }
    }
  }
}
