library (lumora_ss_case) {
  leakage_power_unit : "1pW";
  voltage_map (VDD, 1.08);
  voltage_map (VSS, 0);
  cell (RISING) {
    area : 1;
    leakage_power () {
      related_pg_pin : VDD;
      when : "!A";
      value : 2000;
    }
    leakage_power () {
      related_pg_pin : VDD;
      when : "A";
      value : 6000;
    }
  }
  cell (FALLING) {
    area : 1;
    leakage_power () {
      related_pg_pin : VDD;
      when : "!A";
      value : 6000;
    }
    leakage_power () {
      related_pg_pin : VDD;
      when : "A";
      value : 2000;
    }
  }
}
