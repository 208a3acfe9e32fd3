library ("bias_pad_tt_tt_025C_1v80_3v30") {
	define(signal_voltage_type,pin,string);
	delay_model : "table_lookup";
	voltage_unit : "1V";
	time_unit : "1ns";
	input_threshold_pct_rise : 50.000000;
	input_threshold_pct_fall : 50.000000;
	output_threshold_pct_rise : 50.000000;
	output_threshold_pct_fall : 50.000000;
	slew_lower_threshold_pct_fall : 20.000000;
	slew_lower_threshold_pct_rise : 20.000000;
	slew_upper_threshold_pct_fall : 80.000000;
	slew_upper_threshold_pct_rise : 80.000000;
	voltage_map("VCCD",1.800000);
	voltage_map("VDDIO",3.300000);
	voltage_map("VSSD",0.000000);
	voltage_map("VSSIO",0.000000);
	type (bias_pad_dm_bus) {
		base_type : array;
		data_type : bit;
		bit_width : 2;
		bit_from : 1;
		bit_to : 0;
		downto : true;
	}
	cell ("sky130_fd_io__top_xres4v2") {
		pad_cell : true;
		pg_pin (VCCD) {
			voltage_name : "VCCD";
			pg_type : "primary_power";
		}
		pg_pin (VDDIO) {
			voltage_name : "VDDIO";
			pg_type : "primary_power";
		}
		pg_pin (VSSD) {
			voltage_name : "VSSD";
			pg_type : "primary_ground";
		}
		pg_pin ("VSSIO") {
			voltage_name : "VSSIO";
			pg_type : "primary_ground";
		}
		leakage_power (lkgA) {
			when : "EN & !SEL_H & DM[1] & !DM[0] & PAD";
			value : "1.0";
		}
		leakage_power (lkgB) {
			when : "EN & SEL_H & DM[1] & DM[0] & !PAD";
			value : "1.0";
		}
		leakage_power (lkgOr) {
			when : "EN | SEL_H";
			value : "1.0";
		}
		bus (DM) {
			bus_type : bias_pad_dm_bus;
			direction : input;
			related_power_pin : VCCD;
			related_ground_pin : VSSD;
			pin ("DM[1]") {
				direction : "input";
				related_power_pin : "VCCD";
				related_ground_pin : "VSSD";
			}
			pin ("DM[0]") {
				direction : "input";
			}
		}
		pin (EN) {
			direction : "input";
			related_power_pin : "VCCD";
			related_ground_pin : "VSSD";
		}
		pin ("SEL_H") {
			direction : "input";
			related_power_pin : "VDDIO";
			related_ground_pin : "VSSIO";
		}
		pin (PAD) {
			direction : "inout";
			related_power_pin : "VDDIO";
			related_ground_pin : "VSSIO";
			is_pad : true;
		}
		pin (BUS) {
			direction : "inout";
			related_power_pin : "VDDIO";
			related_ground_pin : "VSSIO";
			signal_voltage_type : "analog";
		}
		pin (TIE) {
			function : "1";
			direction : "output";
			related_power_pin : "VDDIO";
			related_ground_pin : "VSSIO";
		}
		pin (Y) {
			direction : "output";
			related_power_pin : "VCCD";
			related_ground_pin : "VSSD";
			function : "(PAD)";
			timing () {
				related_pin : "PAD";
				timing_type : "combinational";
				timing_sense : "positive_unate";
				when : "( EN & !SEL_H & DM[1] & !DM[0] )";
			}
			timing () {
				related_pin : "PAD";
				timing_type : "combinational";
				timing_sense : "negative_unate";
				when : "( EN & SEL_H & DM[1] )";
			}
			timing () {
				related_pin : "PAD";
				timing_type : "three_state_enable";
				timing_sense : "positive_unate";
				when : "( !EN )";
			}
		}
	}
}
