* opwear arc deck {cell}
.lib "{models}" {section}
.option scale=1e-6
.temp {temperature}

{subckt}

{supplies}
{inputs}
Xdut {ports} {cell}
Cload {output} 0 {load}
.end
