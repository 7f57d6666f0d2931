library ("dorow_hs333__ss_100C_1v60") {
  /* dorow: characterized with ngspice on Magic-extracted netlists with parasitics */
  technology ("cmos");
  delay_model : "table_lookup";
  time_unit : "1ns";
  voltage_unit : "1V";
  current_unit : "1mA";
  leakage_power_unit : "1nW";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1.0, "pf");
  default_max_transition : 1.5;
  default_input_pin_cap : 0.0;
  default_output_pin_cap : 0.0;
  default_inout_pin_cap : 0.0;
  default_cell_leakage_power : 0.0;
  default_leakage_power_density : 0.0;
  default_fanout_load : 1.0;
  default_operating_conditions : "ss_100C_1v60";
  nom_process : 1.0;
  nom_temperature : 100;
  nom_voltage : 1.6;
  operating_conditions ("ss_100C_1v60") {
    process : 1.0;
    temperature : 100;
    voltage : 1.6;
    tree_type : "balanced_tree";
  }
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  voltage_map ("VPB", 1.6);
  voltage_map ("VPWR", 1.6);
  input_threshold_pct_rise : 50;
  input_threshold_pct_fall : 50;
  output_threshold_pct_rise : 50;
  output_threshold_pct_fall : 50;
  slew_lower_threshold_pct_rise : 20;
  slew_upper_threshold_pct_rise : 80;
  slew_lower_threshold_pct_fall : 20;
  slew_upper_threshold_pct_fall : 80;
  slew_derate_from_library : 1;
  lu_table_template ("del_1_7_7") {
    variable_1 : "input_net_transition";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1.0000000, 2.0000000, 3.0000000, 4.0000000, 5.0000000, 6.0000000, 7.0000000");
    index_2 ("1.0000000, 2.0000000, 3.0000000, 4.0000000, 5.0000000, 6.0000000, 7.0000000");
  }
  power_lut_template ("power_outputs_1") {
    variable_1 : "input_transition_time";
    variable_2 : "total_output_net_capacitance";
    index_1 ("1.0000000, 2.0000000, 3.0000000, 4.0000000, 5.0000000, 6.0000000, 7.0000000");
    index_2 ("1.0000000, 2.0000000, 3.0000000, 4.0000000, 5.0000000, 6.0000000, 7.0000000");
  }
  cell ("dorow_inv_1") {
    area : 4.7952;
    cell_leakage_power : 1.417303195;
    leakage_power () {
      when : "!A";
      value : 0.00921639;
    }
    leakage_power () {
      when : "A";
      value : 2.82539;
    }
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
      physical_connection : "device_layer";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
      physical_connection : "device_layer";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
    pin ("A") {
      direction : "input";
      capacitance : 0.0026352844;
      rise_capacitance : 0.0026347125;
      fall_capacitance : 0.0026358563;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
    }
    pin ("Y") {
      direction : "output";
      function : "(!A)";
      max_capacitance : 0.181284;
      max_transition : 1.5;
      related_power_pin : "VPWR";
      related_ground_pin : "VGND";
      power_down_function : "(!VPWR + VGND)";
      timing () {
        related_pin : "A";
        timing_sense : "negative_unate";
        timing_type : "combinational";
        cell_rise ("del_1_7_7") {
          index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
          index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
          values("0.0245373, 0.0309811, 0.0473715, 0.0897921, 0.2019500, 0.5008460, 1.2987300", \
            "0.0292062, 0.0355911, 0.0520944, 0.0947887, 0.2071580, 0.5061590, 1.3040900", \
            "0.0409630, 0.0475986, 0.0638282, 0.1065990, 0.2192380, 0.5184270, 1.3164500", \
            "0.0577472, 0.0689239, 0.0913205, 0.1347860, 0.2473970, 0.5467940, 1.3449600", \
            "0.0778400, 0.0959007, 0.1324930, 0.1973120, 0.3134590, 0.6125840, 1.4108100", \
            "0.0992408, 0.1263750, 0.1838170, 0.2887880, 0.4604040, 0.7658540, 1.5632300", \
            "0.1181030, 0.1566100, 0.2404810, 0.4022660, 0.6796160, 1.1141900, 1.9171800");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
          index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
          values("0.0205194, 0.0292101, 0.0524161, 0.1143710, 0.2797930, 0.7215180, 1.9010700", \
            "0.0205242, 0.0292130, 0.0524176, 0.1143720, 0.2797950, 0.7215190, 1.9010600", \
            "0.0256773, 0.0321867, 0.0527657, 0.1143760, 0.2797970, 0.7215210, 1.9010600", \
            "0.0430870, 0.0504543, 0.0657218, 0.1170250, 0.2798040, 0.7215240, 1.9010700", \
            "0.0717268, 0.0835681, 0.1069800, 0.1499080, 0.2860050, 0.7215290, 1.9010700", \
            "0.1175740, 0.1371190, 0.1768860, 0.2439950, 0.3600170, 0.7314230, 1.9010900", \
            "0.1971290, 0.2253220, 0.2869800, 0.4007790, 0.5798880, 0.8870290, 1.9122400");
        }
        cell_fall ("del_1_7_7") {
          index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
          index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
          values("0.0198998, 0.0243298, 0.0356310, 0.0650029, 0.1427960, 0.3502070, 0.9039270", \
            "0.0248241, 0.0293248, 0.0408072, 0.0703851, 0.1483080, 0.3557790, 0.9095220", \
            "0.0358097, 0.0413725, 0.0531498, 0.0829249, 0.1610490, 0.3686290, 0.9224210", \
            "0.0520988, 0.0609893, 0.0791517, 0.1123370, 0.1905800, 0.3983020, 0.9521690", \
            "0.0753566, 0.0895444, 0.1183770, 0.1706820, 0.2593370, 0.4669410, 1.0208300", \
            "0.1079370, 0.1299070, 0.1752320, 0.2581410, 0.3969790, 0.6262760, 1.1795100", \
            "0.1528930, 0.1866680, 0.2561670, 0.3857660, 0.6048970, 0.9573670, 1.5473200");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
          index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
          values("0.0125188, 0.0179456, 0.0324576, 0.0712311, 0.1747800, 0.4512950, 1.1896900", \
            "0.0125366, 0.0179534, 0.0324616, 0.0712318, 0.1747800, 0.4512970, 1.1896900", \
            "0.0177077, 0.0214295, 0.0335214, 0.0712360, 0.1747830, 0.4512980, 1.1896900", \
            "0.0297492, 0.0352527, 0.0467190, 0.0761069, 0.1748020, 0.4513040, 1.1896900", \
            "0.0512354, 0.0597897, 0.0771528, 0.1093370, 0.1868530, 0.4513160, 1.1897100", \
            "0.0911577, 0.1042100, 0.1304680, 0.1790320, 0.2637660, 0.4748850, 1.1897900", \
            "0.1664670, 0.1852330, 0.2264840, 0.3015760, 0.4298880, 0.6449610, 1.2287200");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("power_outputs_1") {
          index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
          index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
          values("0.0065396, 0.0077103, 0.0106867, 0.0183944, 0.0387919, 0.0931654, 0.2383181", \
            "0.0063602, 0.0075265, 0.0105405, 0.0183126, 0.0387553, 0.0931494, 0.2383117", \
            "0.0062486, 0.0073798, 0.0103664, 0.0181750, 0.0386852, 0.0931174, 0.2382941", \
            "0.0062862, 0.0073712, 0.0102739, 0.0180272, 0.0385663, 0.0930566, 0.2382717", \
            "0.0066067, 0.0076388, 0.0104468, 0.0180445, 0.0384761, 0.0929750, 0.2382221", \
            "0.0076003, 0.0085583, 0.0112261, 0.0186069, 0.0387263, 0.0930070, 0.2382029", \
            "0.0102665, 0.0111155, 0.0135412, 0.0205416, 0.0401266, 0.0937398, 0.2384765");
        }
        fall_power ("power_outputs_1") {
          index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
          index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
          values("-0.0013175, -0.0023025, -0.0050611, -0.0126184, -0.0329422, -0.0872794, -0.2324045", \
            "-0.0015277, -0.0024854, -0.0051864, -0.0126826, -0.0329691, -0.0872896, -0.2324084", \
            "-0.0017428, -0.0027092, -0.0053801, -0.0128023, -0.0330252, -0.0873126, -0.2324170", \
            "-0.0018591, -0.0028678, -0.0055835, -0.0129821, -0.0331282, -0.0873589, -0.2324355", \
            "-0.0017093, -0.0027957, -0.0056283, -0.0131282, -0.0332679, -0.0874355, -0.2324690", \
            "-0.0009028, -0.0020945, -0.0051533, -0.0129368, -0.0332832, -0.0874951, -0.2325032", \
            "0.0016265, 0.0002302, -0.0032284, -0.0116101, -0.0325899, -0.0872286, -0.2324087");
        }
      }
    }
  }
  cell ("dorow_tap_1") {
    area : 1.5984;
    dont_touch : true;
    dont_use : true;
    cell_leakage_power : 0;
    pg_pin ("VGND") {
      pg_type : "primary_ground";
      voltage_name : "VGND";
      related_bias_pin : "VNB";
    }
    pg_pin ("VNB") {
      pg_type : "pwell";
      voltage_name : "VNB";
      physical_connection : "device_layer";
    }
    pg_pin ("VPB") {
      pg_type : "nwell";
      voltage_name : "VPB";
      physical_connection : "device_layer";
    }
    pg_pin ("VPWR") {
      pg_type : "primary_power";
      voltage_name : "VPWR";
      related_bias_pin : "VPB";
    }
  }
}
