/* Liberty of the header count's tests: two one-supply cells in the kit's form, at ss. */
library (headercount_kit_ss) {
  delay_model : table_lookup;
  capacitive_load_unit (1,pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.15");
    index_2 ("0.001, 0.011");
  }
  cell (kit_inv) {
    area : 3;
    leakage_power () {
      value : 200;
      when : "A";
    }
    pin (Y) {
      direction : "output";
      function : "!A";
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          values ("0.002, 0.004", "0.004, 0.006");
        }
        fall_power (scalar) {
          values ("0.001");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0025;
      rise_capacitance : 0.003;
      fall_capacitance : 0.0035;
    }
  }
  cell (kit_nand2) {
    area : 4;
    leakage_power () {
      value : 400;
      when : "!A&!B";
    }
    leakage_power () {
      value : 700;
      when : "A&B";
    }
    pin (Y) {
      direction : "output";
      function : "!(A&B)";
      internal_power () {
        related_pin : "A";
        rise_power (energy_2x2) {
          values ("0.010, 0.020", "0.010, 0.020");
        }
        fall_power (energy_2x2) {
          values ("0.004, 0.004", "0.004, 0.004");
        }
      }
      internal_power () {
        related_pin : "B";
        rise_power (energy_2x2) {
          values ("0.006, 0.006", "0.006, 0.006");
        }
        fall_power (energy_2x2) {
          values ("0.011, 0.019", "0.009, 0.021");
        }
      }
    }
    pin (A) {
      direction : "input";
      capacitance : 0.0015;
      rise_capacitance : 0.002;
      fall_capacitance : 0.001;
    }
    pin (B) {
      direction : "input";
      capacitance : 0.0015;
      rise_capacitance : 0.002;
      fall_capacitance : 0.001;
    }
  }
}
