* ${cell}: common-centroid pair
* ${dev}, W ${w} um and L ${l} um each for A and B, pattern ${pattern} (bottom up, '/' next strip);
* ${units} units of two ${finger_w} um fingers each; dummies ${dummies}, gate, drain and source on S.
.subckt ${cell} DA DB GA GB S B
${devices}
.ends ${cell}
