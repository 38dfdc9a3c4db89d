* ${cell}: device array
* ${dev}, ${rows} x ${cols} devices of W ${w} um, L ${l} um, each two ${finger_w} um fingers;
* device k has drain Dk, gate G, source S; dummies ${dummies}, gate, drain and source on S.
.subckt ${cell} ${ports}
${devices}
.ends ${cell}
