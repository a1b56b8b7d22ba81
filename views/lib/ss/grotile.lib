/* grotile Liberty at ss (3.3 V, 85 degC): grotile_array_16x16_b10 and grotile_precharge.
   Written by the characteriser, char/write_lib.py, from the runs of char/tile_char.spice and
   char/precharge_char.spice on the extracted netlists (make lib); do not edit. */
library (grotile_ss) {
  delay_model : table_lookup;
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  leakage_power_unit : "1nW";
  capacitive_load_unit (1, ff);
  nom_process : 1;
  nom_voltage : 3.3;
  nom_temperature : 85;
  operating_conditions (ss) {
    process : 1;
    voltage : 3.3;
    temperature : 85;
  }
  default_operating_conditions : ss;
  voltage_map (VDD, 3.3);
  voltage_map (VSS, 0);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  type (grotile_bus16) {
    base_type : array;
    data_type : bit;
    bit_width : 16;
    bit_from : 15;
    bit_to : 0;
    downto : true;
  }
  lu_table_template (grotile_tile_precharge) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.06, 0.24, 0.6, 1.5");
    index_2 ("0, 25, 75, 200");
  }
  lu_table_template (grotile_cell_precharge) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.06, 0.15, 0.3, 0.6, 1, 1.5");
    index_2 ("0, 5, 15, 40, 100, 200");
  }
  cell (grotile_precharge) {
    area : 27.6;
    dont_use : true;
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pin (PRE_N) {
      direction : input;
      capacitance : 9.23066;
      related_power_pin : VDD;
    }
    pin (BL) {
      direction : inout;
      function : "1";
      three_state : "PRE_N";
      related_power_pin : VDD;
      max_capacitance : 200;
      timing () {
        related_pin : "PRE_N";
        timing_type : three_state_enable;
        timing_sense : negative_unate;
        cell_rise (grotile_cell_precharge) {
          values ("0.0566193, 0.0800537, 0.126799, 0.242941, 0.522265, 0.988067", \
            "0.073026, 0.108508, 0.157337, 0.273292, 0.552439, 1.01812", \
            "0.0757024, 0.129677, 0.201346, 0.323832, 0.602559, 1.06799", \
            "0.0509572, 0.134097, 0.242724, 0.416287, 0.70315, 1.16796", \
            "-0.00937784, 0.105511, 0.254339, 0.489319, 0.837462, 1.30179", \
            "-0.105727, 0.0427404, 0.234094, 0.534468, 0.974751, 1.46966");
        }
        rise_transition (grotile_cell_precharge) {
          values ("0.0409917, 0.0744124, 0.145022, 0.322136, 0.747555, 1.45676", \
            "0.0661256, 0.092526, 0.151606, 0.322079, 0.747475, 1.45671", \
            "0.090489, 0.132158, 0.187193, 0.33299, 0.747264, 1.45662", \
            "0.133821, 0.190999, 0.267441, 0.400808, 0.761786, 1.45604", \
            "0.182373, 0.257142, 0.354606, 0.517151, 0.834141, 1.46787", \
            "0.235764, 0.329396, 0.449266, 0.644639, 0.965253, 1.53572");
        }
      }
    }
    pin (BLB) {
      direction : inout;
      function : "1";
      three_state : "PRE_N";
      related_power_pin : VDD;
      max_capacitance : 200;
      timing () {
        related_pin : "PRE_N";
        timing_type : three_state_enable;
        timing_sense : negative_unate;
        cell_rise (grotile_cell_precharge) {
          values ("0.0566193, 0.0800537, 0.126799, 0.242941, 0.522265, 0.988067", \
            "0.073026, 0.108508, 0.157337, 0.273292, 0.552439, 1.01812", \
            "0.0757024, 0.129677, 0.201346, 0.323832, 0.602559, 1.06799", \
            "0.0509572, 0.134097, 0.242724, 0.416287, 0.70315, 1.16796", \
            "-0.00937784, 0.105511, 0.254339, 0.489319, 0.837462, 1.30179", \
            "-0.105727, 0.0427404, 0.234094, 0.534468, 0.974751, 1.46966");
        }
        rise_transition (grotile_cell_precharge) {
          values ("0.0409917, 0.0744124, 0.145022, 0.322136, 0.747555, 1.45676", \
            "0.0661256, 0.092526, 0.151606, 0.322079, 0.747475, 1.45671", \
            "0.090489, 0.132158, 0.187193, 0.33299, 0.747264, 1.45662", \
            "0.133821, 0.190999, 0.267441, 0.400808, 0.761786, 1.45604", \
            "0.182373, 0.257142, 0.354606, 0.517151, 0.834141, 1.46787", \
            "0.235764, 0.329396, 0.449266, 0.644639, 0.965253, 1.53572");
        }
      }
    }
  }
  cell (grotile_array_16x16_b10) {
    area : 9979.42;
    dont_use : true;
    cell_leakage_power : 9.39426;
    leakage_power () {
      when : "PRE_N";
      value : 9.39426;
    }
    leakage_power () {
      when : "!PRE_N";
      value : 9.39426;
    }
    pg_pin (VDD) {
      voltage_name : VDD;
      pg_type : primary_power;
    }
    pg_pin (VSS) {
      voltage_name : VSS;
      pg_type : primary_ground;
    }
    bus (WL) {
      bus_type : grotile_bus16;
      direction : input;
      capacitance : 66.71;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    pin (PRE_N) {
      direction : input;
      capacitance : 149.374;
      related_power_pin : VDD;
      related_ground_pin : VSS;
    }
    bus (BL) {
      bus_type : grotile_bus16;
      direction : inout;
      function : "1";
      three_state : "PRE_N";
      capacitance : 28.802;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 200;
      timing () {
        related_pin : "PRE_N";
        timing_type : three_state_enable;
        timing_sense : negative_unate;
        cell_rise (grotile_tile_precharge) {
          values ("0.173913, 0.289735, 0.522461, 1.10462", \
            "0.234782, 0.350189, 0.582671, 1.16454", \
            "0.322444, 0.469494, 0.703241, 1.2843", \
            "0.371578, 0.624192, 0.974463, 1.58566");
        }
        rise_transition (grotile_tile_precharge) {
          values ("0.207431, 0.384082, 0.738827, 1.62538", \
            "0.219937, 0.384494, 0.738675, 1.62535", \
            "0.314017, 0.444626, 0.752596, 1.62479", \
            "0.518542, 0.692373, 0.954733, 1.68323");
        }
      }
    }
    bus (BLB) {
      bus_type : grotile_bus16;
      direction : inout;
      function : "1";
      three_state : "PRE_N";
      capacitance : 28.876;
      related_power_pin : VDD;
      related_ground_pin : VSS;
      max_capacitance : 200;
      timing () {
        related_pin : "PRE_N";
        timing_type : three_state_enable;
        timing_sense : negative_unate;
        cell_rise (grotile_tile_precharge) {
          values ("0.173636, 0.289849, 0.522561, 1.10551", \
            "0.234475, 0.350311, 0.582772, 1.16543", \
            "0.321917, 0.469669, 0.703354, 1.28519", \
            "0.370545, 0.624646, 0.974696, 1.58659");
        }
        rise_transition (grotile_tile_precharge) {
          values ("0.206961, 0.38446, 0.739203, 1.62546", \
            "0.219468, 0.384874, 0.739055, 1.62542", \
            "0.313454, 0.444969, 0.75296, 1.62486", \
            "0.517628, 0.692704, 0.955054, 1.68324");
        }
      }
    }
  }
}
