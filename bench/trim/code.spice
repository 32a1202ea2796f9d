* the filter's trim pins at the code param, static cmos levels
.param bit4={floor(code/16)} bit3={floor(code/8)-2*floor(code/16)} bit2={floor(code/4)-2*floor(code/8)}
.param bit1={floor(code/2)-2*floor(code/4)} bit0={code-2*floor(code/2)}
vtrim4 trim4 0 dc {vdd*bit4}
vtrim3 trim3 0 dc {vdd*bit3}
vtrim2 trim2 0 dc {vdd*bit2}
vtrim1 trim1 0 dc {vdd*bit1}
vtrim0 trim0 0 dc {vdd*bit0}
