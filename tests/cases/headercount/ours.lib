/* Liberty of the header count's tests: a flop on VDD with a TVDD share and a header, at ss. */
library (headercount_ours_ss) {
  delay_model : table_lookup;
  capacitive_load_unit (1, pf);
  current_unit : "1uA";
  leakage_power_unit : "1pW";
  time_unit : "1ns";
  voltage_unit : "1V";
  nom_process : 1;
  nom_temperature : 125;
  nom_voltage : 1.08;
  voltage_map (VDD, 1.08);
  voltage_map (TVDD, 1.08);
  voltage_map (VSS, 0);
  power_lut_template (energy_2x2) {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.05, 0.15");
    index_2 ("0.001, 0.011");
  }
  power_lut_template (energy_2) {
    variable_1 : input_transition_time;
    index_1 ("0.05, 0.15");
  }
  cell (LUHDR_X4) {
    area : 30;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : internal_power;
      direction : output;
    }
    pg_pin (TVDD) {
      voltage_name : TVDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    leakage_power () {
      related_pg_pin : TVDD;
      value : 50000;
    }
    pin (SLEEP) {
      direction : input;
      capacitance : 0.01;
      rise_capacitance : 0.01;
      fall_capacitance : 0.01;
    }
  }
  cell (LURDFF_X1) {
    area : 20;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (TVDD) {
      voltage_name : TVDD;
      pg_type : backup_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    leakage_power () {
      related_pg_pin : VDD;
      when : "!Q";
      value : 1000;
    }
    leakage_power () {
      related_pg_pin : TVDD;
      when : "!Q";
      value : 90000;
    }
    leakage_power () {
      related_pg_pin : VDD;
      when : "Q";
      value : 3000;
    }
    pin (CLK) {
      direction : input;
      clock : true;
      capacitance : 0.002;
      rise_capacitance : 0.002;
      fall_capacitance : 0.002;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (energy_2) {
          values ("0.004, 0.006");
        }
        fall_power (energy_2) {
          values ("0.008, 0.010");
        }
      }
      internal_power () {
        related_pg_pin : TVDD;
        rise_power (energy_2) {
          values ("0.9, 0.9");
        }
        fall_power (energy_2) {
          values ("0.9, 0.9");
        }
      }
    }
    pin (D) {
      direction : input;
      capacitance : 0.003;
      rise_capacitance : 0.004;
      fall_capacitance : 0.002;
      internal_power () {
        related_pg_pin : VDD;
        rise_power (energy_2) {
          values ("0.001, 0.001");
        }
        fall_power (energy_2) {
          values ("0.003, 0.005");
        }
      }
    }
    pin (RESET_B) {
      direction : input;
      capacitance : 0.001;
    }
    pin (Q) {
      direction : output;
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (energy_2x2) {
          values ("0.020, 0.030", "0.040, 0.050");
        }
        fall_power (energy_2x2) {
          values ("0.010, 0.020", "0.030, 0.040");
        }
      }
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : TVDD;
        rise_power (energy_2x2) {
          values ("0.9, 0.9", "0.9, 0.9");
        }
        fall_power (energy_2x2) {
          values ("0.9, 0.9", "0.9, 0.9");
        }
      }
      internal_power () {
        related_pin : "RESET_B";
        related_pg_pin : VDD;
        fall_power (energy_2x2) {
          values ("0.040, 0.040", "0.040, 0.040");
        }
      }
    }
    pin (Q_N) {
      direction : output;
      internal_power () {
        related_pin : "CLK";
        related_pg_pin : VDD;
        rise_power (energy_2x2) {
          values ("0.006, 0.008", "0.010, 0.012");
        }
        fall_power (energy_2x2) {
          values ("0.002, 0.004", "0.002, 0.004");
        }
      }
    }
  }
}
