/* Small corner library for the edit, subset, worst-case and scale tests */
library (cases_corner_a) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1pW";
  nom_process : 1;
  nom_temperature : 25;
  nom_voltage : 1.2;
  operating_conditions (cases_typ) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
  }
  default_operating_conditions : cases_typ;
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2, 1.5");
    index_2 ("0.001, 0.1");
  }
  lu_table_template (constraint_3x2) {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("0.02, 0.2, 1.5");
    index_2 ("0.02, 1.5");
  }
  power_lut_template (power_3x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2, 1.5");
    index_2 ("0.001, 0.1");
  }
  power_lut_template (passive_3) {
    variable_1 : input_transition_time;
    index_1 ("0.02, 0.2, 1.5");
  }
  cell (cases_dff) {
    area : 40.5;
    cell_leakage_power : 500;
    leakage_power () {
      value : 400;
      when : "!CLK&!D&!Q";
    }
    leakage_power () {
      value : 600;
      when : "CLK&D&Q";
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
      rise_capacitance : 0.002;
      rise_capacitance_range (0.0015, 0.002);
      fall_capacitance : 0.0018;
      fall_capacitance_range (0.0012, 0.0018);
      internal_power () {
        rise_power (passive_3) {
          values ("0.004, 0.005, 0.006");
        }
        fall_power (passive_3) {
          values ("0.003, 0.004, 0.005");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.0016;
      timing () {
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (constraint_3x2) {
          values ("0.05, 0.12", "0.04, 0.1", "0.02, 0.07");
        }
        fall_constraint (constraint_3x2) {
          values ("0.06, 0.14", "0.05, 0.12", "0.03, 0.09");
        }
      }
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      max_capacitance : 0.1;
      max_transition : 1.5;
      timing () {
        related_pin : "CLK";
        timing_sense : non_unate;
        timing_type : rising_edge;
        cell_rise (delay_3x2) {
          index_1 ("0.02, 0.2, 1.5");
          index_2 ("0.001, 0.1");
          values ("0.11, 0.52", "0.14, 0.58", "0.31, 0.83");
        }
        rise_transition (delay_3x2) {
          index_1 ("0.02, 0.2, 1.5");
          index_2 ("0.001, 0.1");
          values ("0.021, 0.41", "0.035, 0.42", "0.12, 0.47");
        }
        cell_fall (delay_3x2) {
          index_1 ("0.02, 0.2, 1.5");
          index_2 ("0.001, 0.1");
          values ("0.13, 0.44", "0.16, 0.47", "0.33, 0.69");
        }
        fall_transition (delay_3x2) {
          index_1 ("0.02, 0.2, 1.5");
          index_2 ("0.001, 0.1");
          values ("0.018, 0.31", "0.03, 0.32", "0.1, 0.36");
        }
      }
      internal_power () {
        related_pin : "CLK";
        rise_power (power_3x2) {
          values ("0.011, 0.012", "0.013, 0.014", "0.015, 0.016");
        }
        fall_power (power_3x2) {
          values ("0.021, 0.022", "0.023, 0.024", "0.025, 0.026");
        }
      }
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
    }
  }
  cell (cases_inv) {
    area : 5.4;
    cell_leakage_power : 30;
    pin (A) {
      direction : input;
      capacitance : 0.003;
    }
    pin (Y) {
      direction : output;
      function : "!A";
      max_capacitance : 0.1;
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        cell_rise (delay_3x2) {
          values ("0.021, 0.32", "0.05, 0.36", "0.21, 0.62");
        }
        cell_fall (delay_3x2) {
          values ("0.017, 0.22", "0.04, 0.25", "0.18, 0.48");
        }
      }
    }
  }
}
