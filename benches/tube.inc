* Drift-tube current, made by python3 -m aquaslope.tube include benches/tube.inc
* 1 ns rise to tube_i0, then tube_i0 / (1 + t / tube_t0) for 6 us, 20 points a decade of 1 + t / 5 ns
itube 0 det pwl(0 0 {tube_t_hit} 0 {tube_t_hit+1n} {tube_i0} {tube_t_hit+1.610092n}
+ {tube_i0/(1+0.610092n/tube_t0)} {tube_t_hit+2.29463n} {tube_i0/(1+1.29463n/tube_t0)}
+ {tube_t_hit+3.06269n} {tube_i0/(1+2.06269n/tube_t0)} {tube_t_hit+3.92447n}
+ {tube_i0/(1+2.92447n/tube_t0)} {tube_t_hit+4.8914n} {tube_i0/(1+3.8914n/tube_t0)}
+ {tube_t_hit+5.97631n} {tube_i0/(1+4.97631n/tube_t0)} {tube_t_hit+7.19361n}
+ {tube_i0/(1+6.19361n/tube_t0)} {tube_t_hit+8.55943n} {tube_i0/(1+7.55943n/tube_t0)}
+ {tube_t_hit+10.09191n} {tube_i0/(1+9.09191n/tube_t0)} {tube_t_hit+11.8114n}
+ {tube_i0/(1+10.8114n/tube_t0)} {tube_t_hit+13.7407n} {tube_i0/(1+12.7407n/tube_t0)}
+ {tube_t_hit+15.9054n} {tube_i0/(1+14.9054n/tube_t0)} {tube_t_hit+18.3342n}
+ {tube_i0/(1+17.3342n/tube_t0)} {tube_t_hit+21.0594n} {tube_i0/(1+20.0594n/tube_t0)}
+ {tube_t_hit+24.1171n} {tube_i0/(1+23.1171n/tube_t0)} {tube_t_hit+27.5479n}
+ {tube_i0/(1+26.5479n/tube_t0)} {tube_t_hit+31.3973n} {tube_i0/(1+30.3973n/tube_t0)}
+ {tube_t_hit+35.7164n} {tube_i0/(1+34.7164n/tube_t0)} {tube_t_hit+40.5625n}
+ {tube_i0/(1+39.5625n/tube_t0)} {tube_t_hit+46n} {tube_i0/(1+45n/tube_t0)} {tube_t_hit+52.1009n}
+ {tube_i0/(1+51.1009n/tube_t0)} {tube_t_hit+58.9463n} {tube_i0/(1+57.9463n/tube_t0)}
+ {tube_t_hit+66.6269n} {tube_i0/(1+65.6269n/tube_t0)} {tube_t_hit+75.2447n}
+ {tube_i0/(1+74.2447n/tube_t0)} {tube_t_hit+84.914n} {tube_i0/(1+83.914n/tube_t0)}
+ {tube_t_hit+95.7631n} {tube_i0/(1+94.7631n/tube_t0)} {tube_t_hit+107.936n}
+ {tube_i0/(1+106.936n/tube_t0)} {tube_t_hit+121.594n} {tube_i0/(1+120.594n/tube_t0)}
+ {tube_t_hit+136.919n} {tube_i0/(1+135.919n/tube_t0)} {tube_t_hit+154.114n}
+ {tube_i0/(1+153.114n/tube_t0)} {tube_t_hit+173.407n} {tube_i0/(1+172.407n/tube_t0)}
+ {tube_t_hit+195.054n} {tube_i0/(1+194.054n/tube_t0)} {tube_t_hit+219.342n}
+ {tube_i0/(1+218.342n/tube_t0)} {tube_t_hit+246.594n} {tube_i0/(1+245.594n/tube_t0)}
+ {tube_t_hit+277.171n} {tube_i0/(1+276.171n/tube_t0)} {tube_t_hit+311.479n}
+ {tube_i0/(1+310.479n/tube_t0)} {tube_t_hit+349.973n} {tube_i0/(1+348.973n/tube_t0)}
+ {tube_t_hit+393.164n} {tube_i0/(1+392.164n/tube_t0)} {tube_t_hit+441.625n}
+ {tube_i0/(1+440.625n/tube_t0)} {tube_t_hit+496n} {tube_i0/(1+495n/tube_t0)} {tube_t_hit+557.009n}
+ {tube_i0/(1+556.009n/tube_t0)} {tube_t_hit+625.463n} {tube_i0/(1+624.463n/tube_t0)}
+ {tube_t_hit+702.269n} {tube_i0/(1+701.269n/tube_t0)} {tube_t_hit+788.447n}
+ {tube_i0/(1+787.447n/tube_t0)} {tube_t_hit+885.14n} {tube_i0/(1+884.14n/tube_t0)}
+ {tube_t_hit+993.631n} {tube_i0/(1+992.631n/tube_t0)} {tube_t_hit+1115.36n}
+ {tube_i0/(1+1114.36n/tube_t0)} {tube_t_hit+1251.94n} {tube_i0/(1+1250.94n/tube_t0)}
+ {tube_t_hit+1405.19n} {tube_i0/(1+1404.19n/tube_t0)} {tube_t_hit+1577.14n}
+ {tube_i0/(1+1576.14n/tube_t0)} {tube_t_hit+1770.07n} {tube_i0/(1+1769.07n/tube_t0)}
+ {tube_t_hit+1986.54n} {tube_i0/(1+1985.54n/tube_t0)} {tube_t_hit+2229.42n}
+ {tube_i0/(1+2228.42n/tube_t0)} {tube_t_hit+2501.94n} {tube_i0/(1+2500.94n/tube_t0)}
+ {tube_t_hit+2807.71n} {tube_i0/(1+2806.71n/tube_t0)} {tube_t_hit+3150.79n}
+ {tube_i0/(1+3149.79n/tube_t0)} {tube_t_hit+3535.73n} {tube_i0/(1+3534.73n/tube_t0)}
+ {tube_t_hit+3967.64n} {tube_i0/(1+3966.64n/tube_t0)} {tube_t_hit+4452.25n}
+ {tube_i0/(1+4451.25n/tube_t0)} {tube_t_hit+4996n} {tube_i0/(1+4995n/tube_t0)}
+ {tube_t_hit+5606.09n} {tube_i0/(1+5605.09n/tube_t0)} {tube_t_hit+6290.63n}
+ {tube_i0/(1+6289.63n/tube_t0)})
