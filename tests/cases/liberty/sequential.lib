/* Small library with the sequential constructs that the round trip must keep */
library (cases_sequential) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  time_unit : "1ns";
  voltage_unit : "1V";
  define (drive_class, cell, string);
  define(usage_note, pin, string)   // no semicolon after this complex attribute
  nom_voltage : 1.2;
  operating_conditions (cases_nominal) {
    process : 1;
    temperature : 25;
    voltage : 1.2;
    tree_type : balanced_tree;
  }
  default_operating_conditions : cases_nominal;
  wire_load ("0_1k") {
    capacitance : 0.0001;
    resistance : 0.0035;
    slope : 7.5;
    fanout_length (1, 6.5);
    fanout_length (5, 38.25);
  }
  wire_load_selection (cases_selection) {
    wire_load_from_area (0, 635, 0_1k);
    wire_load_from_area (635, 1.27008e+06, "0_1k");
  }
  default_wire_load : "0_1k";
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0.0);
  lu_table_template (delay_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.02, 0.2, 1.5");
    index_2 ("0.001, 0.1");
  }
  cell (cases_dff) {
    area : 40.5;
    drive_class : "x1";
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    ff (IQ, IQN) {
      clocked_on : "CLK";
      next_state : "D";
      clear : "!RESET_B";
      clear_preset_var1 : L;
      clear_preset_var2 : H;
    }
    leakage_power () {
      when : "!CLK&D";
      value : 12.5;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
    }
    pin (Q) {
      direction : output;
      function : "IQ";
      related_power_pin : VDD;
      timing () {
        related_pin : "CLK";
        timing_type : rising_edge;
        timing_sense : non_unate;
        cell_rise (delay_3x2) {
          values ( \
            "0.11, 0.52", \
            "0.14, 0.58", \
            "0.31, 0.83" \
          );
        }
        cell_fall (scalar) {
          values ("0.25");
        }
      }
    }
  }
  cell (cases_latch) {
    area : 30;
    latch (IQ,IQN) {
      data_in : "D";
      enable : "!GATE_N";
    }
    pin (Q) {
      direction : output;
      function : IQ;
      timing () {
        related_pin : "D";
        when : "!GATE_N";
        sdf_cond : "GATE_N == 1'b0";
        timing_type : combinational;
      }
    }
  }
  cell (cases_clock_gate) {
    area : 28;
    statetable ("CLK GATE", "int_GATE") {
      table : "L L : - : L ,\
               L H : - : H ,\
               H - : - : N ";
    }
    pin (GCLK) {
      direction : output;
      state_function : "CLK * int_GATE";
    }
  }
}
