* ${cell}: current mirror
* ${dev}, ratio ${ratio}: ${ref_units} reference and ${out_units} output units of W ${w} um, L ${l} um,
* each two ${finger_w} um fingers; order bottom up ${order}; dummies ${dummies}, gate, drain and source on S.
.subckt ${cell} REF OUT S B
${devices}
.ends ${cell}
