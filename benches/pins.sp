* range and trim inputs, static cmos levels from vin
.param range=0 trim=0
.param code={trim < 0 ? trim + 32 : trim}
.param vout_nominal={range ? 1.2 : 1.0}

* bits as parameters: a b-source pastes a braced expression in without its parentheses
.param bit4={floor(code / 16)}
.param bit3={floor(code / 8) - 2 * floor(code / 16)}
.param bit2={floor(code / 4) - 2 * floor(code / 8)}
.param bit1={floor(code / 2) - 2 * floor(code / 4)}
.param bit0={code - 2 * floor(code / 2)}
brange range_source 0 v = {range} * v(vin)
btrim4 trim4_source 0 v = {bit4} * v(vin)
btrim3 trim3_source 0 v = {bit3} * v(vin)
btrim2 trim2_source 0 v = {bit2} * v(vin)
btrim1 trim1_source 0 v = {bit1} * v(vin)
btrim0 trim0_source 0 v = {bit0} * v(vin)
rrange range_source range 1k
rtrim4 trim4_source trim4 1k
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k
