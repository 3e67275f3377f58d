* range and trim inputs, static cmos levels from vin
.param range=0 trim=0
.param code={trim < 0 ? trim + 32 : trim}
brange range_source 0 v = {range} * v(vin)
btrim4 trim4_source 0 v = ({floor(code / 16)}) * v(vin)
btrim3 trim3_source 0 v = ({floor(code / 8) - 2 * floor(code / 16)}) * v(vin)
btrim2 trim2_source 0 v = ({floor(code / 4) - 2 * floor(code / 8)}) * v(vin)
btrim1 trim1_source 0 v = ({floor(code / 2) - 2 * floor(code / 4)}) * v(vin)
btrim0 trim0_source 0 v = ({code - 2 * floor(code / 2)}) * v(vin)
rrange range_source range 1k
rtrim4 trim4_source trim4 1k
rtrim3 trim3_source trim3 1k
rtrim2 trim2_source trim2 1k
rtrim1 trim1_source trim1 1k
rtrim0 trim0_source trim0 1k
