* Pump level bench
.include header.spice
.include cells.spice
.param tck=6.6667n
.param vmidv={vdd/2-0.025}
Vdd vdd 0 {vdd}
Vmid vmid 0 {vmidv}
* ref: rises at k*tck
Vref ref 0 pulse(0 {vdd} 6.6667n 30p 30p 3.3033n 6.6667n)
* clk_cmp = not ref
Vck clk_cmp 0 pulse({vdd} 0 6.6667n 30p 30p 3.3033n 6.6667n)
* bias: 50 uA sourced into ibn, ib_win, ib_trim; 50 uA sunk from ibp
Iibn 0 ibn 50u
Iibw 0 ib_win 50u
Iibt 0 ib_trim 50u
Iibp ibp 0 50u
* trim 42 = 0101010: Iu = 12.5 uA x (0.5 + 1.5*42/127) = 0.996 x 12.5 uA
Vt6 t6 0 0
Vt5 t5 0 {vdd}
Vt4 t4 0 0
Vt3 t3 0 {vdd}
Vt2 t2 0 0
Vt1 t1 0 {vdd}
Vt0 t0 0 0
Vforce force 0 0
* logic levels: 0/1 sequences scaled to vdd
Eup up 0 upn 0 {vdd}
Eupb upb 0 vdd upn {vdd}
Edn dn 0 dnn 0 {vdd}
Ednb dnb 0 vdd dnn {vdd}
Est steer 0 steern 0 {vdd}
Ec5 c5 0 c5n 0 {vdd}
Ec4 c4 0 c4n 0 {vdd}
Ec3 c3 0 c3n 0 {vdd}
Ec2 c2 0 c2n 0 {vdd}
Ec1 c1 0 c1n 0 {vdd}
Ec0 c0 0 c0n 0 {vdd}
* phi sequence (cycles 1..55): -0.425 -0.042 1.341 -1.277 0.106 0.489 -0.128 -0.746 0.637 0.020 0.402 -1.215 1.168 -0.450 -0.067 0.316 -0.301 0.081 -0.536 0.847 -0.771 0.612 -0.005 0.377 -1.240 1.143 -0.474 -0.092 0.291 -0.326 0.056 0.439 -0.178 -0.796 0.587 0.970 -1.647 0.735 0.118 0.501 -1.117 0.266 0.649 -0.969 1.414 -1.203 0.180 0.562 -1.055 1.328 -1.290 1.093 -0.524 -0.142 0.241
Vup upn 0 pwl(0.0000n 0 6.6667n 0 6.6967n 1 7.4216n 1 7.4516n 0 13.3334n 0 13.3634n 1 14.1920n 1
+ 14.2220n 0 20.0001n 0 20.0301n 1 21.2335n 1 21.2635n 0 26.6668n 0 26.6968n 1 27.1909n 1
+ 27.2209n 0 33.3335n 0 33.3635n 1 34.2323n 1 34.2623n 0 40.0002n 0 40.0302n 1 41.0027n 1
+ 41.0327n 0 46.6669n 0 46.6969n 1 47.5021n 1 47.5321n 0 53.3336n 0 53.3636n 1 54.0015n 1
+ 54.0315n 0 60.0003n 0 60.0303n 1 61.0429n 1 61.0729n 0 66.6670n 0 66.6970n 1 67.5423n 1
+ 67.5723n 0 73.3337n 0 73.3637n 1 74.3127n 1 74.3427n 0 80.0004n 0 80.0304n 1 80.5412n 1
+ 80.5712n 0 86.6671n 0 86.6971n 1 87.8536n 1 87.8836n 0 93.3338n 0 93.3638n 1 94.0820n 1
+ 94.1120n 0 100.0005n 0 100.0305n 1 100.8524n 1 100.8824n 0 106.6672n 0 106.6972n 1 107.6228n 1
+ 107.6528n 0 113.3339n 0 113.3639n 1 114.1222n 1 114.1522n 0 120.0006n 0 120.0306n 1 120.8926n
+ 1 120.9226n 0 126.6673n 0 126.6973n 1 127.3920n 1 127.4220n 0 133.3340n 0 133.3640n 1
+ 134.4335n 1 134.4635n 0 140.0007n 0 140.0307n 1 140.6619n 1 140.6919n 0 146.6674n 0 146.6974n
+ 1 147.7033n 1 147.7333n 0 153.3341n 0 153.3641n 1 154.2027n 1 154.2327n 0 160.0008n 0
+ 160.0308n 1 160.9731n 1 161.0031n 0 166.6675n 0 166.6975n 1 167.2015n 1 167.2315n 0 173.3342n
+ 0 173.3642n 1 174.5139n 1 174.5439n 0 180.0009n 0 180.0309n 1 180.7423n 1 180.7723n 0
+ 186.6676n 0 186.6976n 1 187.5127n 1 187.5427n 0 193.3343n 0 193.3643n 1 194.2832n 1 194.3132n
+ 0 200.0010n 0 200.0310n 1 200.7826n 1 200.8126n 0 206.6677n 0 206.6977n 1 207.5530n 1
+ 207.5830n 0 213.3344n 0 213.3644n 1 214.3234n 1 214.3534n 0 220.0011n 0 220.0311n 1 220.8228n
+ 1 220.8528n 0 226.6678n 0 226.6978n 1 227.3222n 1 227.3522n 0 233.3345n 0 233.3645n 1
+ 234.3636n 1 234.3936n 0 240.0012n 0 240.0312n 1 241.1340n 1 241.1640n 0 246.6679n 0 246.6979n
+ 1 247.0915n 1 247.1215n 0 253.3346n 0 253.3646n 1 254.4039n 1 254.4339n 0 260.0013n 0
+ 260.0313n 1 260.9033n 1 260.9333n 0 266.6680n 0 266.6980n 1 267.6737n 1 267.7037n 0 273.3347n
+ 0 273.3647n 1 273.9021n 1 273.9321n 0 280.0014n 0 280.0314n 1 280.9435n 1 280.9735n 0
+ 286.6681n 0 286.6981n 1 287.7139n 1 287.7439n 0 293.3348n 0 293.3648n 1 293.9423n 1 293.9723n
+ 0 300.0015n 0 300.0315n 1 301.2547n 1 301.2847n 0 306.6682n 0 306.6982n 1 307.2122n 1
+ 307.2422n 0 313.3349n 0 313.3649n 1 314.2536n 1 314.2836n 0 320.0016n 0 320.0316n 1 321.0240n
+ 1 321.0540n 0 326.6683n 0 326.6983n 1 327.2524n 1 327.2824n 0 333.3350n 0 333.3650n 1
+ 334.5648n 1 334.5948n 0 340.0017n 0 340.0317n 1 340.5222n 1 340.5522n 0 346.6684n 0 346.6984n
+ 1 347.8346n 1 347.8646n 0 353.3351n 0 353.3651n 1 354.0630n 1 354.0930n 0 360.0018n 0
+ 360.0318n 1 360.8335n 1 360.8635n 0 366.6685n 0 366.6985n 1 367.6039n 1 367.6339n 0)
Vdn dnn 0 pwl(0.0000n 0 7.2716n 0 7.3016n 1 7.4216n 1 7.4516n 0 14.0420n 0 14.0720n 1 14.1920n 1
+ 14.2220n 0 21.0835n 0 21.1135n 1 21.2335n 1 21.2635n 0 27.0409n 0 27.0709n 1 27.1909n 1
+ 27.2209n 0 34.0823n 0 34.1123n 1 34.2323n 1 34.2623n 0 40.8527n 0 40.8827n 1 41.0027n 1
+ 41.0327n 0 47.3521n 0 47.3821n 1 47.5021n 1 47.5321n 0 53.8515n 0 53.8815n 1 54.0015n 1
+ 54.0315n 0 60.8929n 0 60.9229n 1 61.0429n 1 61.0729n 0 67.3923n 0 67.4223n 1 67.5423n 1
+ 67.5723n 0 74.1627n 0 74.1927n 1 74.3127n 1 74.3427n 0 80.3912n 0 80.4212n 1 80.5412n 1
+ 80.5712n 0 87.7036n 0 87.7336n 1 87.8536n 1 87.8836n 0 93.9320n 0 93.9620n 1 94.0820n 1
+ 94.1120n 0 100.7024n 0 100.7324n 1 100.8524n 1 100.8824n 0 107.4728n 0 107.5028n 1 107.6228n 1
+ 107.6528n 0 113.9722n 0 114.0022n 1 114.1222n 1 114.1522n 0 120.7426n 0 120.7726n 1 120.8926n
+ 1 120.9226n 0 127.2420n 0 127.2720n 1 127.3920n 1 127.4220n 0 134.2835n 0 134.3135n 1
+ 134.4335n 1 134.4635n 0 140.5119n 0 140.5419n 1 140.6619n 1 140.6919n 0 147.5533n 0 147.5833n
+ 1 147.7033n 1 147.7333n 0 154.0527n 0 154.0827n 1 154.2027n 1 154.2327n 0 160.8231n 0
+ 160.8531n 1 160.9731n 1 161.0031n 0 167.0515n 0 167.0815n 1 167.2015n 1 167.2315n 0 174.3639n
+ 0 174.3939n 1 174.5139n 1 174.5439n 0 180.5923n 0 180.6223n 1 180.7423n 1 180.7723n 0
+ 187.3627n 0 187.3927n 1 187.5127n 1 187.5427n 0 194.1332n 0 194.1632n 1 194.2832n 1 194.3132n
+ 0 200.6326n 0 200.6626n 1 200.7826n 1 200.8126n 0 207.4030n 0 207.4330n 1 207.5530n 1
+ 207.5830n 0 214.1734n 0 214.2034n 1 214.3234n 1 214.3534n 0 220.6728n 0 220.7028n 1 220.8228n
+ 1 220.8528n 0 227.1722n 0 227.2022n 1 227.3222n 1 227.3522n 0 234.2136n 0 234.2436n 1
+ 234.3636n 1 234.3936n 0 240.9840n 0 241.0140n 1 241.1340n 1 241.1640n 0 246.9415n 0 246.9715n
+ 1 247.0915n 1 247.1215n 0 254.2539n 0 254.2839n 1 254.4039n 1 254.4339n 0 260.7533n 0
+ 260.7833n 1 260.9033n 1 260.9333n 0 267.5237n 0 267.5537n 1 267.6737n 1 267.7037n 0 273.7521n
+ 0 273.7821n 1 273.9021n 1 273.9321n 0 280.7935n 0 280.8235n 1 280.9435n 1 280.9735n 0
+ 287.5639n 0 287.5939n 1 287.7139n 1 287.7439n 0 293.7923n 0 293.8223n 1 293.9423n 1 293.9723n
+ 0 301.1047n 0 301.1347n 1 301.2547n 1 301.2847n 0 307.0622n 0 307.0922n 1 307.2122n 1
+ 307.2422n 0 314.1036n 0 314.1336n 1 314.2536n 1 314.2836n 0 320.8740n 0 320.9040n 1 321.0240n
+ 1 321.0540n 0 327.1024n 0 327.1324n 1 327.2524n 1 327.2824n 0 334.4148n 0 334.4448n 1
+ 334.5648n 1 334.5948n 0 340.3722n 0 340.4022n 1 340.5222n 1 340.5522n 0 347.6846n 0 347.7146n
+ 1 347.8346n 1 347.8646n 0 353.9130n 0 353.9430n 1 354.0630n 1 354.0930n 0 360.6835n 0
+ 360.7135n 1 360.8335n 1 360.8635n 0 367.4539n 0 367.4839n 1 367.6039n 1 367.6339n 0)
Vsteer steern 0 pwl(0.0000n 0 16.6668n 0 16.6968n 1 23.3334n 1 23.3635n 0 30.0001n 0 30.0301n 1
+ 43.3335n 1 43.3635n 0 56.6669n 0 56.6970n 1 76.6671n 1 76.6971n 0 83.3337n 0 83.3637n 1
+ 90.0005n 1 90.0305n 0 103.3338n 0 103.3638n 1 110.0005n 1 110.0305n 0 116.6672n 0 116.6972n 1
+ 123.3340n 1 123.3640n 0 130.0007n 0 130.0307n 1 136.6673n 1 136.6974n 0 143.3340n 0 143.3641n
+ 1 150.0008n 1 150.0308n 0 156.6675n 0 156.6975n 1 163.3341n 1 163.3641n 0 170.0009n 0
+ 170.0309n 1 176.6676n 1 176.6976n 0 190.0009n 0 190.0309n 1 196.6677n 1 196.6977n 0 203.3344n
+ 0 203.3644n 1 216.6677n 1 216.6977n 0 230.0012n 0 230.0312n 1 243.3345n 1 243.3645n 0
+ 250.0013n 0 250.0312n 1 270.0014n 1 270.0313n 0 276.6680n 0 276.6980n 1 290.0014n 1 290.0314n
+ 0 296.6681n 0 296.6981n 1 303.3349n 1 303.3648n 0 310.0016n 0 310.0315n 1 323.3349n 1
+ 323.3649n 0 330.0016n 0 330.0316n 1 336.6684n 1 336.6984n 0 343.3350n 0 343.3650n 1 350.0017n
+ 1 350.0317n 0 363.3351n 0 363.3651n 1)
Vc5 c5n 0 pwl(0.0000n 0 16.6668n 0 16.6968n 1 23.3334n 1 23.3635n 0 30.0001n 0 30.0301n 1
+ 43.3335n 1 43.3635n 0 56.6669n 0 56.6970n 1 76.6671n 1 76.6971n 0 83.3337n 0 83.3637n 1
+ 90.0005n 1 90.0305n 0 103.3338n 0 103.3638n 1 110.0005n 1 110.0305n 0 116.6672n 0 116.6972n 1
+ 123.3340n 1 123.3640n 0 130.0007n 0 130.0307n 1 136.6673n 1 136.6974n 0 143.3340n 0 143.3641n
+ 1 163.3341n 1 163.3641n 0 170.0009n 0 170.0309n 1 176.6676n 1 176.6976n 0 190.0009n 0
+ 190.0309n 1 196.6677n 1 196.6977n 0 203.3344n 0 203.3644n 1 216.6677n 1 216.6977n 0 230.0012n
+ 0 230.0312n 1 243.3345n 1 243.3645n 0 250.0013n 0 250.0312n 1 270.0014n 1 270.0313n 0
+ 276.6680n 0 276.6980n 1 290.0014n 1 290.0314n 0 296.6681n 0 296.6981n 1 303.3349n 1 303.3648n
+ 0 310.0016n 0 310.0315n 1 323.3349n 1 323.3649n 0 330.0016n 0 330.0316n 1 336.6684n 1
+ 336.6984n 0 343.3350n 0 343.3650n 1 350.0017n 1 350.0317n 0 363.3351n 0 363.3651n 1)
Vc4 c4n 0 pwl(0.0000n 0 3.3333n 0 3.3634n 1 30.0001n 1 30.0301n 0 43.3335n 0 43.3635n 1 56.6669n
+ 1 56.6970n 0 76.6671n 0 76.6971n 1 83.3337n 1 83.3637n 0 90.0005n 0 90.0305n 1 103.3338n 1
+ 103.3638n 0 110.0005n 0 110.0305n 1 116.6672n 1 116.6972n 0 123.3340n 0 123.3640n 1 130.0007n
+ 1 130.0307n 0 136.6673n 0 136.6974n 1 143.3340n 1 143.3641n 0 163.3341n 0 163.3641n 1
+ 170.0009n 1 170.0309n 0 176.6676n 0 176.6976n 1 190.0009n 1 190.0309n 0 196.6677n 0 196.6977n
+ 1 203.3344n 1 203.3644n 0 216.6677n 0 216.6977n 1 230.0012n 1 230.0312n 0 270.0014n 0
+ 270.0313n 1 276.6680n 1 276.6980n 0 290.0014n 0 290.0314n 1 310.0016n 1 310.0315n 0 323.3349n
+ 0 323.3649n 1 343.3350n 1 343.3650n 0 350.0017n 0 350.0317n 1 363.3351n 1 363.3651n 0)
Vc3 c3n 0 pwl(0.0000n 0 3.3333n 0 3.3634n 1 16.6668n 1 16.6968n 0 43.3335n 0 43.3635n 1 50.0003n
+ 1 50.0303n 0 56.6669n 0 56.6970n 1 63.3337n 1 63.3636n 0 83.3337n 0 83.3637n 1 103.3338n 1
+ 103.3638n 0 110.0005n 0 110.0305n 1 116.6672n 1 116.6972n 0 123.3340n 0 123.3640n 1 136.6673n
+ 1 136.6974n 0 170.0009n 0 170.0309n 1 190.0009n 1 190.0309n 0 196.6677n 0 196.6977n 1
+ 203.3344n 1 203.3644n 0 216.6677n 0 216.6977n 1 223.3345n 1 223.3645n 0 236.6678n 0 236.6979n
+ 1 256.6680n 1 256.6979n 0 283.3347n 0 283.3648n 1 290.0014n 1 290.0314n 0 343.3350n 0
+ 343.3650n 1 363.3351n 1 363.3651n 0)
Vc2 c2n 0 pwl(0.0000n 0 10.0000n 0 10.0300n 1 16.6668n 1 16.6968n 0 36.6668n 0 36.6968n 1
+ 56.6669n 1 56.6970n 0 70.0003n 0 70.0303n 1 76.6671n 1 76.6971n 0 83.3337n 0 83.3637n 1
+ 90.0005n 1 90.0305n 0 96.6671n 0 96.6971n 1 116.6672n 1 116.6972n 0 136.6673n 0 136.6974n 1
+ 150.0008n 1 150.0308n 0 156.6675n 0 156.6975n 1 163.3341n 1 163.3641n 0 170.0009n 0 170.0309n
+ 1 176.6676n 1 176.6976n 0 183.3342n 0 183.3642n 1 190.0009n 1 190.0309n 0 196.6677n 0
+ 196.6977n 1 203.3344n 1 203.3644n 0 210.0010n 0 210.0310n 1 250.0013n 1 250.0312n 0 263.3347n
+ 0 263.3646n 1 270.0014n 1 270.0313n 0 290.0014n 0 290.0314n 1 296.6681n 1 296.6981n 0
+ 316.6683n 0 316.6982n 1 323.3349n 1 323.3649n 0 343.3350n 0 343.3650n 1 350.0017n 1 350.0317n
+ 0 356.6685n 0 356.6984n 1 363.3351n 1 363.3651n 0)
Vc1 c1n 0 pwl(0.0000n 0 3.3333n 0 3.3634n 1 16.6668n 1 16.6968n 0 36.6668n 0 36.6968n 1 56.6669n
+ 1 56.6970n 0 83.3337n 0 83.3637n 1 103.3338n 1 103.3638n 0 123.3340n 0 123.3640n 1 150.0008n 1
+ 150.0308n 0 170.0009n 0 170.0309n 1 196.6677n 1 196.6977n 0 216.6677n 0 216.6977n 1 236.6678n
+ 1 236.6979n 0 263.3347n 0 263.3646n 1 283.3347n 1 283.3648n 0 303.3349n 0 303.3648n 1
+ 330.0016n 1 330.0316n 0 350.0017n 0 350.0317n 1)
Vc0 c0n 0 pwl(0.0000n 0 3.3333n 0 3.3634n 1 16.6668n 1 16.6968n 0 23.3334n 0 23.3635n 1 36.6668n
+ 1 36.6968n 0 50.0003n 0 50.0303n 1 56.6669n 1 56.6970n 0 70.0003n 0 70.0303n 1 83.3337n 1
+ 83.3637n 0 90.0005n 0 90.0305n 1 103.3338n 1 103.3638n 0 116.6672n 0 116.6972n 1 123.3340n 1
+ 123.3640n 0 136.6673n 0 136.6974n 1 150.0008n 1 150.0308n 0 156.6675n 0 156.6975n 1 170.0009n
+ 1 170.0309n 0 183.3342n 0 183.3642n 1 196.6677n 1 196.6977n 0 203.3344n 0 203.3644n 1
+ 216.6677n 1 216.6977n 0 230.0012n 0 230.0312n 1 236.6678n 1 236.6979n 0 250.0013n 0 250.0312n
+ 1 263.3347n 1 263.3646n 0 270.0014n 0 270.0313n 1 283.3347n 1 283.3648n 0 296.6681n 0
+ 296.6981n 1 303.3349n 1 303.3648n 0 316.6683n 0 316.6982n 1 330.0016n 1 330.0316n 0 336.6684n
+ 0 336.6984n 1 350.0017n 1 350.0317n 0 363.3351n 0 363.3651n 1)
* mean |phi| = 0.618, mean phi = -0.001
* pump current: the reset icp code 4 (icp2 icp1 icp0 = 1 0 0)
Xp vdd 0 ref up upb dn dnb c5 c4 c3 c2 c1 c0 steer t6 t5 t4 t3 t2 t1 t0 force vmid clk_cmp
+ vta vtb q ibp ibn ib_win ib_trim 0 vdd 0 0 0 0 vdd 0 0 late pump
* start with both halves at vmid (as after force)
.ic v(xp.outa)={vmidv} v(xp.outb)={vmidv} v(xp.xlf.c1a)={vmidv} v(xp.xlf.c1b)={vmidv}
+ v(vta)={vmidv} v(vtb)={vmidv}
.control
tran 10p 370n
let cm = (v(vta)+v(vtb))/2
let dm = v(vta)-v(vtb)
let cmp_node = (v(xp.outa)+v(xp.outb))/2
* CM at the ref fall of cycles 5 and 55 (all pulses over): its drift is the charge imbalance,
* read with the filter capacitance at tt (70 pF, lf bench); about +10 % at slow, -10 % at fast
meas tran cm5 find cm at=36.667n
meas tran cm55 find cm at=370n
let cm_drift_mv = (cm55-cm5)*1e3
let q_imb_fc = (cm55-cm5)*70.0e-12/50*1e15
echo "cm_drift_mv = $&cm_drift_mv"
echo "charge_imbalance_fc = $&q_imb_fc"
* CM ripple on the tune lines over the last 10 cycles (peak to peak)
meas tran cmmax max cm from=303.3n to=370n
meas tran cmmin min cm from=303.3n to=370n
let cm_ripple_mv = (cmmax-cmmin)*1e3
echo "cm_ripple_mv = $&cm_ripple_mv"
meas tran pnmax max cmp_node from=303.3n to=370n
meas tran pnmin min cmp_node from=303.3n to=370n
let pump_node_ripple_mv = (pnmax-pnmin)*1e3
echo "pump_node_ripple_mv = $&pump_node_ripple_mv"
* DM: at the end and its mean over the last 20 cycles
meas tran dm_end find dm at=370n
meas tran dm_avg avg dm from=236.7n to=370n
let dm_mv = dm_end*1e3
let dm_avg_mv = dm_avg*1e3
echo "dm_mv = $&dm_mv"
echo "dm_avg_mv = $&dm_avg_mv"
meas tran ipump avg i(vdd) from=36.667n to=370n
let i_ma = -ipump*1e3
echo "i_ma = $&i_ma"
.endc
.end
