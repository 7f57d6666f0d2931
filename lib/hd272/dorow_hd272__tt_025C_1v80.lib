library ("dorow_hd272__tt_025C_1v80") {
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
  default_operating_conditions : "tt_025C_1v80";
  nom_process : 1.0;
  nom_temperature : 25;
  nom_voltage : 1.8;
  operating_conditions ("tt_025C_1v80") {
    process : 1.0;
    temperature : 25;
    voltage : 1.8;
    tree_type : "balanced_tree";
  }
  voltage_map ("VGND", 0);
  voltage_map ("VNB", 0);
  voltage_map ("VPB", 1.8);
  voltage_map ("VPWR", 1.8);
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
    area : 3.7536;
    cell_leakage_power : 0.25554696;
    leakage_power () {
      when : "!A";
      value : 0.00344492;
    }
    leakage_power () {
      when : "A";
      value : 0.507649;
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
      capacitance : 0.0024912806;
      rise_capacitance : 0.0024908944;
      fall_capacitance : 0.0024916667;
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
          values("0.0179162, 0.0230093, 0.0359864, 0.0693578, 0.1571880, 0.3909720, 1.0149100", \
            "0.0227552, 0.0276363, 0.0405029, 0.0740358, 0.1620940, 0.3960140, 1.0200200", \
            "0.0323403, 0.0388639, 0.0520935, 0.0853722, 0.1735650, 0.4076810, 1.0318000", \
            "0.0451062, 0.0553263, 0.0758394, 0.1129180, 0.2006200, 0.4347610, 1.0590100", \
            "0.0625166, 0.0776529, 0.1092570, 0.1668700, 0.2648450, 0.4979830, 1.1219900", \
            "0.0889461, 0.1098920, 0.1551620, 0.2429090, 0.3936270, 0.6465330, 1.2684000", \
            "0.1336320, 0.1615770, 0.2238720, 0.3479280, 0.5770860, 0.9584680, 1.6108600");
        }
        rise_transition ("del_1_7_7") {
          index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
          index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
          values("0.0143702, 0.0211966, 0.0394192, 0.0880615, 0.2179310, 0.5647160, 1.4907400", \
            "0.0151537, 0.0212593, 0.0394216, 0.0880632, 0.2179330, 0.5647180, 1.4907400", \
            "0.0231340, 0.0273118, 0.0416695, 0.0880682, 0.2179350, 0.5647190, 1.4907400", \
            "0.0366857, 0.0439443, 0.0584444, 0.0949326, 0.2179480, 0.5647200, 1.4907500", \
            "0.0584927, 0.0702950, 0.0932841, 0.1338600, 0.2326900, 0.5647310, 1.4907500", \
            "0.0966631, 0.1127690, 0.1483390, 0.2136220, 0.3195590, 0.5916950, 1.4908000", \
            "0.1726470, 0.1947840, 0.2416170, 0.3400280, 0.5086310, 0.7792770, 1.5340300");
        }
        cell_fall ("del_1_7_7") {
          index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
          index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
          values("0.0131091, 0.0160501, 0.0235248, 0.0428744, 0.0940528, 0.2304590, 0.5946020", \
            "0.0175230, 0.0206650, 0.0282045, 0.0476801, 0.0989478, 0.2353980, 0.5995590", \
            "0.0236851, 0.0287404, 0.0389361, 0.0589323, 0.1102880, 0.2468000, 0.6109920", \
            "0.0307389, 0.0386181, 0.0546115, 0.0835559, 0.1366790, 0.2731730, 0.6373760", \
            "0.0370412, 0.0490230, 0.0735745, 0.1186640, 0.1948130, 0.3343920, 0.6983530", \
            "0.0379601, 0.0559711, 0.0927548, 0.1615500, 0.2795220, 0.4727480, 0.8397180", \
            "0.0215629, 0.0469221, 0.1013930, 0.2044310, 0.3845900, 0.6838050, 1.1663800");
        }
        fall_transition ("del_1_7_7") {
          index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
          index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
          values("0.0073423, 0.0108610, 0.0202738, 0.0454253, 0.1125980, 0.2919740, 0.7709700", \
            "0.0089238, 0.0117074, 0.0203237, 0.0454277, 0.1125990, 0.2919750, 0.7709700", \
            "0.0147883, 0.0180700, 0.0249386, 0.0462967, 0.1126040, 0.2919770, 0.7709720", \
            "0.0249532, 0.0299227, 0.0400303, 0.0589350, 0.1148860, 0.2919900, 0.7709760", \
            "0.0435042, 0.0508461, 0.0661162, 0.0941223, 0.1438030, 0.2957870, 0.7710000", \
            "0.0792310, 0.0900252, 0.1119090, 0.1535650, 0.2270570, 0.3573930, 0.7753410", \
            "0.1556570, 0.1686550, 0.2011780, 0.2607130, 0.3690080, 0.5542340, 0.8990520");
        }
      }
      internal_power () {
        related_pin : "A";
        rise_power ("power_outputs_1") {
          index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
          index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
          values("0.0074968, 0.0090038, 0.0128313, 0.0226569, 0.0485147, 0.1173502, 0.3010687", \
            "0.0073185, 0.0087747, 0.0125957, 0.0224936, 0.0484339, 0.1173160, 0.3010543", \
            "0.0073087, 0.0086988, 0.0124175, 0.0222816, 0.0482953, 0.1172476, 0.3010201", \
            "0.0075915, 0.0089181, 0.0125028, 0.0221930, 0.0481333, 0.1171378, 0.3009715", \
            "0.0085311, 0.0097744, 0.0131976, 0.0226185, 0.0482328, 0.1170802, 0.3009067", \
            "0.0111078, 0.0122056, 0.0153711, 0.0243726, 0.0493895, 0.1175824, 0.3010507", \
            "0.0176681, 0.0185433, 0.0211698, 0.0294679, 0.0534854, 0.1202986, 0.3023899");
        }
        fall_power ("power_outputs_1") {
          index_1("0.0100000, 0.0230506, 0.0531329, 0.1224740, 0.2823110, 0.6507430, 1.5000000");
          index_2("0.0005000, 0.0013352, 0.0035653, 0.0095206, 0.0254232, 0.0678883, 0.1812840");
          values("-0.0019315, -0.0031630, -0.0066326, -0.0161814, -0.0418953, -0.1106693, -0.2943602", \
            "-0.0021897, -0.0034032, -0.0068099, -0.0162762, -0.0419372, -0.1106850, -0.2943662", \
            "-0.0024009, -0.0036465, -0.0070525, -0.0164420, -0.0420192, -0.1107202, -0.2943793", \
            "-0.0024014, -0.0037333, -0.0072375, -0.0166531, -0.0421579, -0.1107855, -0.2944067", \
            "-0.0017672, -0.0032648, -0.0070438, -0.0167015, -0.0422897, -0.1108748, -0.2944479", \
            "0.0005837, -0.0011755, -0.0055373, -0.0159294, -0.0420407, -0.1108422, -0.2944519", \
            "0.0070609, 0.0049064, -0.0002342, -0.0121686, -0.0400686, -0.1099647, -0.2940899");
        }
      }
    }
  }
  cell ("dorow_tap_1") {
    area : 1.2512;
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
