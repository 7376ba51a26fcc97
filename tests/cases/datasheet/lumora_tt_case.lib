library (lumora_tt_case) {
  leakage_power_unit : "1pW";
  voltage_map (VDD, 1.2);
  voltage_map (VSS, 0);
  cell (RISING) {
    area : 1;
    leakage_power () {
      related_pg_pin : VDD;
      when : "!A";
      value : 1000;
    }
    leakage_power () {
      related_pg_pin : VDD;
      when : "A";
      value : 3000;
    }
  }
  cell (FALLING) {
    area : 1;
    leakage_power () {
      related_pg_pin : VDD;
      when : "!A";
      value : 3000;
    }
    leakage_power () {
      related_pg_pin : VDD;
      when : "A";
      value : 1000;
    }
  }
}
