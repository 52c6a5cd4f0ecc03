library (fq_tt) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  leakage_power_unit : "1pW";
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  pulling_resistance_unit : "1kohm";
  time_unit : "1ns";
  voltage_unit : "1V";
  input_threshold_pct_fall : 50;
  input_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  slew_lower_threshold_pct_fall : 20;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_upper_threshold_pct_rise : 80;
  nom_process : 1;
  nom_temperature : 25.0;
  nom_voltage : 1.2;
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  operating_conditions (fq_tt) { process : 1; temperature : 25.0; voltage : 1.2; }
  default_operating_conditions : fq_tt;
  power_lut_template (p) { variable_1 : input_transition_time; variable_2 : total_output_net_capacitance; index_1 ("0.05, 0.2, 0.8"); index_2 ("0.001, 0.004, 0.016"); }
  lu_table_template (t) { variable_1 : input_net_transition; variable_2 : total_output_net_capacitance; index_1 ("0.05, 0.2, 0.8"); index_2 ("0.001, 0.004, 0.016"); }

  cell (fq_inv_t1) {
    area : 9.072;
    cell_leakage_power : 1.0;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    latch (IQ, IQN) {
      enable : "(P2 & !P1)";
      data_in : "!A";
      preset : "P1";
    }
    pin (A) { direction : input; capacitance : 0.001;
      internal_power () { rise_power (scalar) { values ("0.0"); } fall_power (scalar) { values ("0.0"); } }
      timing () { related_pin : "P2"; timing_type : setup_falling; rise_constraint (scalar) { values ("0.1"); } }
      timing () { related_pin : "P2"; timing_type : hold_falling; rise_constraint (scalar) { values ("0.1"); } fall_constraint (scalar) { values ("0.1"); } }
      timing () { related_pin : "P1"; timing_type : non_seq_setup_falling; fall_constraint (scalar) { values ("-0.8"); } }
    }
    leakage_power () { when : "A & P1 & P2"; value : 2.0; }
    leakage_power () { when : "!A & !P1 & !P2"; value : 0.5; }
    pin (P1) { direction : input; capacitance : 0.002; clock : true;
      internal_power () { rise_power (scalar) { values ("0.0"); } fall_power (scalar) { values ("0.0"); } } }
    pin (P2) { direction : input; capacitance : 0.001; clock : true; }
    pin (Y) { direction : output; function : "IQ";
      internal_power () { related_pin : "P1"; rise_power (p) { index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.0, 0.0, 0.0", "0.0, 0.0, 0.0", "0.0, 0.0, 0.0"); } fall_power (p) { index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.0, 0.0, 0.0", "0.0, 0.0, 0.0", "0.0, 0.0, 0.0"); } }
      timing () { related_pin : "P1"; timing_type : preset; timing_sense : positive_unate;
        cell_rise (t) { index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.3, 0.3, 0.3", "0.3, 0.3, 0.3", "0.3, 0.3, 0.3"); } rise_transition (t) { index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.3, 0.3, 0.3", "0.3, 0.3, 0.3", "0.3, 0.3, 0.3"); } }
      timing () { related_pin : "P1"; timing_type : falling_edge;
        cell_fall (t) { index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.5, 0.5, 0.5", "0.5, 0.5, 0.5", "0.5, 0.5, 0.5"); } fall_transition (t) { index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.5, 0.5, 0.5", "0.5, 0.5, 0.5", "0.5, 0.5, 0.5"); } }
      timing () { related_pin : "P2"; timing_type : rising_edge;
        cell_fall (t) { index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.5, 0.5, 0.5", "0.5, 0.5, 0.5", "0.5, 0.5, 0.5"); } fall_transition (t) { index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.5, 0.5, 0.5", "0.5, 0.5, 0.5", "0.5, 0.5, 0.5"); } }
      timing () { related_pin : "A"; timing_sense : negative_unate;
        cell_fall (t) { index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.5, 0.5, 0.5", "0.5, 0.5, 0.5", "0.5, 0.5, 0.5"); } fall_transition (t) { index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.5, 0.5, 0.5", "0.5, 0.5, 0.5", "0.5, 0.5, 0.5"); } }
    }
  }

  cell (fq_inv_t3) {
    area : 9.072;
    cell_leakage_power : 1.0;
    pg_pin (VDD) { pg_type : primary_power; voltage_name : VDD; }
    pg_pin (VSS) { pg_type : primary_ground; voltage_name : VSS; }
    latch (IQ, IQN) {
      enable : "(P4 & !P3)";
      data_in : "!A";
      preset : "P3";
    }
    pin (A) { direction : input; capacitance : 0.001;
      internal_power () { rise_power (scalar) { values ("0.0"); } fall_power (scalar) { values ("0.0"); } }
      timing () { related_pin : "P4"; timing_type : setup_falling; rise_constraint (scalar) { values ("0.1"); } }
      timing () { related_pin : "P4"; timing_type : hold_falling; rise_constraint (scalar) { values ("0.1"); } fall_constraint (scalar) { values ("0.1"); } }
      timing () { related_pin : "P3"; timing_type : non_seq_setup_falling; fall_constraint (scalar) { values ("0.1"); } }
    }
    leakage_power () { when : "A & P3 & P4"; value : 2.0; }
    leakage_power () { when : "!A & !P3 & !P4"; value : 0.5; }
    pin (P3) { direction : input; capacitance : 0.002; clock : true;
      internal_power () { rise_power (scalar) { values ("0.0"); } fall_power (scalar) { values ("0.0"); } } }
    pin (P4) { direction : input; capacitance : 0.001; clock : true; }
    pin (Y) { direction : output; function : "IQ";
      internal_power () { related_pin : "P3"; rise_power (p) { index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.0, 0.0, 0.0", "0.0, 0.0, 0.0", "0.0, 0.0, 0.0"); } fall_power (p) { index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.0, 0.0, 0.0", "0.0, 0.0, 0.0", "0.0, 0.0, 0.0"); } }
      timing () { related_pin : "P3"; timing_type : preset; timing_sense : positive_unate;
        cell_rise (t) { index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.3, 0.3, 0.3", "0.3, 0.3, 0.3", "0.3, 0.3, 0.3"); } rise_transition (t) { index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.3, 0.3, 0.3", "0.3, 0.3, 0.3", "0.3, 0.3, 0.3"); } }
      timing () { related_pin : "P3"; timing_type : falling_edge;
        cell_fall (t) { index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.5, 0.5, 0.5", "0.5, 0.5, 0.5", "0.5, 0.5, 0.5"); } fall_transition (t) { index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.5, 0.5, 0.5", "0.5, 0.5, 0.5", "0.5, 0.5, 0.5"); } }
      timing () { related_pin : "P4"; timing_type : rising_edge;
        cell_fall (t) { index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.5, 0.5, 0.5", "0.5, 0.5, 0.5", "0.5, 0.5, 0.5"); } fall_transition (t) { index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.5, 0.5, 0.5", "0.5, 0.5, 0.5", "0.5, 0.5, 0.5"); } }
      timing () { related_pin : "A"; timing_sense : negative_unate;
        cell_fall (t) { index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.5, 0.5, 0.5", "0.5, 0.5, 0.5", "0.5, 0.5, 0.5"); } fall_transition (t) { index_1 ("0.05, 0.2, 0.8");
          index_2 ("0.001, 0.004, 0.016");
          values ("0.5, 0.5, 0.5", "0.5, 0.5, 0.5", "0.5, 0.5, 0.5"); } }
    }
  }
}
