/* Small library without slew_upper_threshold_pct_rise */
library (usher_case_lib) {
  delay_model : table_lookup;
  capacitive_load_unit (1,ff);
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1ohm";
  time_unit : "1ps";
  voltage_unit : "1mV";
  input_threshold_pct_fall : 45;
  input_threshold_pct_rise : 55;
  nom_process : 1;
  nom_temperature : -40;
  nom_voltage : 1320;
  output_threshold_pct_fall : 40;
  output_threshold_pct_rise : 60;
  slew_derate_from_library : 0.5;
  slew_lower_threshold_pct_fall : 30;
  slew_lower_threshold_pct_rise : 10;
  slew_upper_threshold_pct_fall : 70;
  operating_conditions (other_corner) {
    process : 1;
    temperature : 125;
    voltage : 1080;
  }
  operating_conditions (case_corner) {
    process : 1;
    temperature : -40;
    voltage : 1320;
  }
  default_operating_conditions : case_corner;
  lu_table_template (CONSTRAINT_2x2) {
    variable_1 : constrained_pin_transition;
    variable_2 : related_pin_transition;
    index_1 ("10, 20");
    index_2 ("10, 20");
  }
  lu_table_template (DELAY_3x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("5, 50, 500");
    index_2 ("1, 30");
  }
  lu_table_template (LOAD_FIRST_2x3) {
    variable_1 : total_output_net_capacitance;
    variable_2 : input_net_transition;
    index_1 ("1, 30");
    index_2 ("5, 50, 500");
  }
  cell (case_dff) {
    area : 99;
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (CLK) {
      clock : true;
      direction : input;
    }
    pin (D) {
      direction : input;
    }
    pin (SET_B) {
      direction : input;
    }
    pin (RESET_B) {
      direction : input;
    }
    ff (IQ, IQN) {
      clear : "!RESET_B";
      clear_preset_var1 : L;
      clear_preset_var2 : "H";
      clocked_on : "CLK";
      next_state : "D";
      preset : "!SET_B";
    }
  }
  cell (case_latch) {
    pin (Q) {
      direction : output;
      function : "IQ";
    }
    pin (D) {
      direction : input;
    }
    pin (GATE) {
      clock : true;
      direction : input;
    }
    latch (IQ, IQN) {
      data_in : "D";
      enable : "GATE";
    }
  }
  cell (case_gate) {
    statetable ("CLK EN", "int_EN") {
      table : "L L : - : L ,\
               L H : - : H ,\
               H - : - : N ";
    }
    pin (int_EN) {
      direction : internal;
      internal_node : "int_EN";
    }
    pin (GCLK) {
      clock_gate_out_pin : true;
      direction : output;
      state_function : "CLK * int_EN";
    }
    pin (CLK) {
      clock : true;
      clock_gate_clock_pin : true;
      direction : input;
    }
    pin (EN) {
      clock_gate_enable_pin : true;
      direction : input;
    }
  }
  cell (case_tbuf) {
    pin (Z) {
      direction : output;
      function : "A";
      three_state : "EN_B";
    }
    pin (A) {
      direction : input;
    }
    pin (EN_B) {
      direction : input;
    }
  }
}
