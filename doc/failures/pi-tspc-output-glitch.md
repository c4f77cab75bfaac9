# pi: TSPC retiming flops glitched the unit enables

The first retiming flops were true single-phase clock (TSPC) flops, and their inverted outputs dipped by up to 0.35 V at every rising edge of the retiming clock while the held value was high. The cause is the usual TSPC race in the last stage, whose clocked NMOS turns on before the precharged middle node has fallen. The dips reached the tri-state enables of the blending units and moved the blended edges from period to period. The flops were replaced by dynamic master-slave flops with pass gates on rck and rckb, which have no such race.
