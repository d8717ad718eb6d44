* Serial load of the configuration word 0x435808429436228, made by python3 -m aquaslope.config include
* code1=134 code2=176 rng=0 timeout=4 compensate=2 null=1 feedback=4 settle=10 open=1 release=11 arm=1 dead=20 tp=0
vserial_sclk serial_sclk 0 pwl(0n 0 50n 0 50.1n {vdd} 52n {vdd} 52.1n 0 54n 0 54.1n {vdd} 56n {vdd}
+ 56.1n 0 58n 0 58.1n {vdd} 60n {vdd} 60.1n 0 62n 0 62.1n {vdd} 64n {vdd} 64.1n 0 66n 0 66.1n {vdd}
+ 68n {vdd} 68.1n 0 70n 0 70.1n {vdd} 72n {vdd} 72.1n 0 74n 0 74.1n {vdd} 76n {vdd} 76.1n 0 78n 0
+ 78.1n {vdd} 80n {vdd} 80.1n 0 82n 0 82.1n {vdd} 84n {vdd} 84.1n 0 86n 0 86.1n {vdd} 88n {vdd}
+ 88.1n 0 90n 0 90.1n {vdd} 92n {vdd} 92.1n 0 94n 0 94.1n {vdd} 96n {vdd} 96.1n 0 98n 0 98.1n {vdd}
+ 100n {vdd} 100.1n 0 102n 0 102.1n {vdd} 104n {vdd} 104.1n 0 106n 0 106.1n {vdd} 108n {vdd} 108.1n
+ 0 110n 0 110.1n {vdd} 112n {vdd} 112.1n 0 114n 0 114.1n {vdd} 116n {vdd} 116.1n 0 118n 0 118.1n
+ {vdd} 120n {vdd} 120.1n 0 122n 0 122.1n {vdd} 124n {vdd} 124.1n 0 126n 0 126.1n {vdd} 128n {vdd}
+ 128.1n 0 130n 0 130.1n {vdd} 132n {vdd} 132.1n 0 134n 0 134.1n {vdd} 136n {vdd} 136.1n 0 138n 0
+ 138.1n {vdd} 140n {vdd} 140.1n 0 142n 0 142.1n {vdd} 144n {vdd} 144.1n 0 146n 0 146.1n {vdd} 148n
+ {vdd} 148.1n 0 150n 0 150.1n {vdd} 152n {vdd} 152.1n 0 154n 0 154.1n {vdd} 156n {vdd} 156.1n 0
+ 158n 0 158.1n {vdd} 160n {vdd} 160.1n 0 162n 0 162.1n {vdd} 164n {vdd} 164.1n 0 166n 0 166.1n
+ {vdd} 168n {vdd} 168.1n 0 170n 0 170.1n {vdd} 172n {vdd} 172.1n 0 174n 0 174.1n {vdd} 176n {vdd}
+ 176.1n 0 178n 0 178.1n {vdd} 180n {vdd} 180.1n 0 182n 0 182.1n {vdd} 184n {vdd} 184.1n 0 186n 0
+ 186.1n {vdd} 188n {vdd} 188.1n 0 190n 0 190.1n {vdd} 192n {vdd} 192.1n 0 194n 0 194.1n {vdd} 196n
+ {vdd} 196.1n 0 198n 0 198.1n {vdd} 200n {vdd} 200.1n 0 202n 0 202.1n {vdd} 204n {vdd} 204.1n 0
+ 206n 0 206.1n {vdd} 208n {vdd} 208.1n 0 210n 0 210.1n {vdd} 212n {vdd} 212.1n 0 214n 0 214.1n
+ {vdd} 216n {vdd} 216.1n 0 218n 0 218.1n {vdd} 220n {vdd} 220.1n 0 222n 0 222.1n {vdd} 224n {vdd}
+ 224.1n 0 226n 0 226.1n {vdd} 228n {vdd} 228.1n 0 230n 0 230.1n {vdd} 232n {vdd} 232.1n 0 234n 0
+ 234.1n {vdd} 236n {vdd} 236.1n 0 238n 0 238.1n {vdd} 240n {vdd} 240.1n 0 242n 0 242.1n {vdd} 244n
+ {vdd} 244.1n 0 246n 0 246.1n {vdd} 248n {vdd} 248.1n 0 250n 0 250.1n {vdd} 252n {vdd} 252.1n 0
+ 254n 0 254.1n {vdd} 256n {vdd} 256.1n 0 258n 0 258.1n {vdd} 260n {vdd} 260.1n 0 262n 0 262.1n
+ {vdd} 264n {vdd} 264.1n 0 266n 0 266.1n {vdd} 268n {vdd} 268.1n 0 270n 0 270.1n {vdd} 272n {vdd}
+ 272.1n 0 274n 0 274.1n {vdd} 276n {vdd} 276.1n 0 278n 0 278.1n {vdd} 280n {vdd} 280.1n 0 282n 0
+ 282.1n {vdd} 284n {vdd} 284.1n 0)
vserial_sdata serial_sdata 0 pwl(0n 0 49n 0 49.1n {vdd} 53n {vdd} 53.1n 0 69n 0 69.1n {vdd} 77n
+ {vdd} 77.1n 0 81n 0 81.1n {vdd} 85n {vdd} 85.1n 0 89n 0 89.1n {vdd} 97n {vdd} 97.1n 0 125n 0
+ 125.1n {vdd} 129n {vdd} 129.1n 0 145n 0 145.1n {vdd} 149n {vdd} 149.1n 0 165n 0 165.1n {vdd} 169n
+ {vdd} 169.1n 0 173n 0 173.1n {vdd} 177n {vdd} 177.1n 0 185n 0 185.1n {vdd} 189n {vdd} 189.1n 0
+ 193n 0 193.1n {vdd} 197n {vdd} 197.1n 0 213n 0 213.1n {vdd} 221n {vdd} 221.1n 0 225n 0 225.1n
+ {vdd} 233n {vdd} 233.1n 0 245n 0 245.1n {vdd} 249n {vdd} 249.1n 0 261n 0 261.1n {vdd} 265n {vdd}
+ 265.1n 0 269n 0 269.1n {vdd} 273n {vdd} 273.1n 0)
vserial_load serial_load 0 pwl(0n 0 290n 0 290.1n {vdd})
aserial [serial_sclk serial_sdata serial_load] [seq_d_sclk seq_d_sdata seq_d_load] seq_adc
* Test-pulse request held idle
vtp_request tp_request 0 0
