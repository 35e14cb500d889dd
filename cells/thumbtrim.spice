* thumbtrim chopper macro
.include ota.spice
.include bias.spice
.include trim_dac.spice
.include clkgen.spice
.include gain_select.spice
.include thumbtrim_open.spice

.subckt thumbtrim vdd vss inp inn outp outn clk trim0 trim1 trim2 trim3 trim4 trim5 rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 rtrim5 g50
xcore vdd vss inp inn outp outn clk trim0 trim1 trim2 trim3 trim4 trim5 rtrim0 rtrim1 rtrim2 rtrim3 rtrim4 rtrim5 g50 outp_ota outn_ota outp_ota outn_ota cm cm thumbtrim_open
.ends thumbtrim
