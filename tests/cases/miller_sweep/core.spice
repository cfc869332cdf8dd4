* jalcmx core, cut to the amplifier's Miller bank
.subckt jalcmx_core AMPP AP ZP ZBP MGB VSS
Xota AMPP AP ZP ZBP MGB VSS
+ jalcmx_ota
.ends jalcmx_core
