* Written by scripts/bounce_steps.tcl; rerun it rather than edit this file.
* Each point is a breakpoint, so the step stays under 0.05 ns from
* 0.5 ns before each clock edge to 13.0 ns after it. The pattern repeats
* every period.
vsteps steps 0 pwl(
+ 0n 0m 121.570n 1m 121.620n 0m 121.670n 1m 121.720n 0m 121.770n 1m 121.820n 0m 121.870n 1m
+ 121.920n 0m 121.970n 1m 122.020n 0m 122.070n 1m 122.120n 0m 122.170n 1m 122.220n 0m 122.270n 1m
+ 122.320n 0m 122.370n 1m 122.420n 0m 122.470n 1m 122.520n 0m 122.570n 1m 122.620n 0m 122.670n 1m
+ 122.720n 0m 122.770n 1m 122.820n 0m 122.870n 1m 122.920n 0m 122.970n 1m 123.020n 0m 123.070n 1m
+ 123.120n 0m 123.170n 1m 123.220n 0m 123.270n 1m 123.320n 0m 123.370n 1m 123.420n 0m 123.470n 1m
+ 123.520n 0m 123.570n 1m 123.620n 0m 123.670n 1m 123.720n 0m 123.770n 1m 123.820n 0m 123.870n 1m
+ 123.920n 0m 123.970n 1m 124.020n 0m 124.070n 1m 124.120n 0m 124.170n 1m 124.220n 0m 124.270n 1m
+ 124.320n 0m 124.370n 1m 124.420n 0m 124.470n 1m 124.520n 0m 124.570n 1m 124.620n 0m 124.670n 1m
+ 124.720n 0m 124.770n 1m 124.820n 0m 124.870n 1m 124.920n 0m 124.970n 1m 125.020n 0m 125.070n 1m
+ 125.120n 0m 125.170n 1m 125.220n 0m 125.270n 1m 125.320n 0m 125.370n 1m 125.420n 0m 125.470n 1m
+ 125.520n 0m 125.570n 1m 125.620n 0m 125.670n 1m 125.720n 0m 125.770n 1m 125.820n 0m 125.870n 1m
+ 125.920n 0m 125.970n 1m 126.020n 0m 126.070n 1m 126.120n 0m 126.170n 1m 126.220n 0m 126.270n 1m
+ 126.320n 0m 126.370n 1m 126.420n 0m 126.470n 1m 126.520n 0m 126.570n 1m 126.620n 0m 126.670n 1m
+ 126.720n 0m 126.770n 1m 126.820n 0m 126.870n 1m 126.920n 0m 126.970n 1m 127.020n 0m 127.070n 1m
+ 127.120n 0m 127.170n 1m 127.220n 0m 127.270n 1m 127.320n 0m 127.370n 1m 127.420n 0m 127.470n 1m
+ 127.520n 0m 127.570n 1m 127.620n 0m 127.670n 1m 127.720n 0m 127.770n 1m 127.820n 0m 127.870n 1m
+ 127.920n 0m 127.970n 1m 128.020n 0m 128.070n 1m 128.120n 0m 128.170n 1m 128.220n 0m 128.270n 1m
+ 128.320n 0m 128.370n 1m 128.420n 0m 128.470n 1m 128.520n 0m 128.570n 1m 128.620n 0m 128.670n 1m
+ 128.720n 0m 128.770n 1m 128.820n 0m 128.870n 1m 128.920n 0m 128.970n 1m 129.020n 0m 129.070n 1m
+ 129.120n 0m 129.170n 1m 129.220n 0m 129.270n 1m 129.320n 0m 129.370n 1m 129.420n 0m 129.470n 1m
+ 129.520n 0m 129.570n 1m 129.620n 0m 129.670n 1m 129.720n 0m 129.770n 1m 129.820n 0m 129.870n 1m
+ 129.920n 0m 129.970n 1m 130.020n 0m 130.070n 1m 130.120n 0m 130.170n 1m 130.220n 0m 130.270n 1m
+ 130.320n 0m 130.370n 1m 130.420n 0m 130.470n 1m 130.520n 0m 130.570n 1m 130.620n 0m 130.670n 1m
+ 130.720n 0m 130.770n 1m 130.820n 0m 130.870n 1m 130.920n 0m 130.970n 1m 131.020n 0m 131.070n 1m
+ 131.120n 0m 131.170n 1m 131.220n 0m 131.270n 1m 131.320n 0m 131.370n 1m 131.420n 0m 131.470n 1m
+ 131.520n 0m 131.570n 1m 131.620n 0m 131.670n 1m 131.720n 0m 131.770n 1m 131.820n 0m 131.870n 1m
+ 131.920n 0m 131.970n 1m 132.020n 0m 132.070n 1m 132.120n 0m 132.170n 1m 132.220n 0m 132.270n 1m
+ 132.320n 0m 132.370n 1m 132.420n 0m 132.470n 1m 132.520n 0m 132.570n 1m 132.620n 0m 132.670n 1m
+ 132.720n 0m 132.770n 1m 132.820n 0m 132.870n 1m 132.920n 0m 132.970n 1m 133.020n 0m 133.070n 1m
+ 133.120n 0m 133.170n 1m 133.220n 0m 133.270n 1m 133.320n 0m 133.370n 1m 133.420n 0m 133.470n 1m
+ 133.520n 0m 133.570n 1m 133.620n 0m 133.670n 1m 133.720n 0m 133.770n 1m 133.820n 0m 133.870n 1m
+ 133.920n 0m 133.970n 1m 134.020n 0m 134.070n 1m 134.120n 0m 134.170n 1m 134.220n 0m 134.270n 1m
+ 134.320n 0m 134.370n 1m 134.420n 0m 134.470n 1m 134.520n 0m 134.570n 1m 134.620n 0m 134.670n 1m
+ 134.720n 0m 134.770n 1m 134.820n 0m 134.870n 1m 134.920n 0m 134.970n 1m 135.020n 0m 135.070n 1m
+ 365.711n 0m 365.761n 1m 365.811n 0m 365.861n 1m 365.911n 0m 365.961n 1m 366.011n 0m 366.061n 1m
+ 366.111n 0m 366.161n 1m 366.211n 0m 366.261n 1m 366.311n 0m 366.361n 1m 366.411n 0m 366.461n 1m
+ 366.511n 0m 366.561n 1m 366.611n 0m 366.661n 1m 366.711n 0m 366.761n 1m 366.811n 0m 366.861n 1m
+ 366.911n 0m 366.961n 1m 367.011n 0m 367.061n 1m 367.111n 0m 367.161n 1m 367.211n 0m 367.261n 1m
+ 367.311n 0m 367.361n 1m 367.411n 0m 367.461n 1m 367.511n 0m 367.561n 1m 367.611n 0m 367.661n 1m
+ 367.711n 0m 367.761n 1m 367.811n 0m 367.861n 1m 367.911n 0m 367.961n 1m 368.011n 0m 368.061n 1m
+ 368.111n 0m 368.161n 1m 368.211n 0m 368.261n 1m 368.311n 0m 368.361n 1m 368.411n 0m 368.461n 1m
+ 368.511n 0m 368.561n 1m 368.611n 0m 368.661n 1m 368.711n 0m 368.761n 1m 368.811n 0m 368.861n 1m
+ 368.911n 0m 368.961n 1m 369.011n 0m 369.061n 1m 369.111n 0m 369.161n 1m 369.211n 0m 369.261n 1m
+ 369.311n 0m 369.361n 1m 369.411n 0m 369.461n 1m 369.511n 0m 369.561n 1m 369.611n 0m 369.661n 1m
+ 369.711n 0m 369.761n 1m 369.811n 0m 369.861n 1m 369.911n 0m 369.961n 1m 370.011n 0m 370.061n 1m
+ 370.111n 0m 370.161n 1m 370.211n 0m 370.261n 1m 370.311n 0m 370.361n 1m 370.411n 0m 370.461n 1m
+ 370.511n 0m 370.561n 1m 370.611n 0m 370.661n 1m 370.711n 0m 370.761n 1m 370.811n 0m 370.861n 1m
+ 370.911n 0m 370.961n 1m 371.011n 0m 371.061n 1m 371.111n 0m 371.161n 1m 371.211n 0m 371.261n 1m
+ 371.311n 0m 371.361n 1m 371.411n 0m 371.461n 1m 371.511n 0m 371.561n 1m 371.611n 0m 371.661n 1m
+ 371.711n 0m 371.761n 1m 371.811n 0m 371.861n 1m 371.911n 0m 371.961n 1m 372.011n 0m 372.061n 1m
+ 372.111n 0m 372.161n 1m 372.211n 0m 372.261n 1m 372.311n 0m 372.361n 1m 372.411n 0m 372.461n 1m
+ 372.511n 0m 372.561n 1m 372.611n 0m 372.661n 1m 372.711n 0m 372.761n 1m 372.811n 0m 372.861n 1m
+ 372.911n 0m 372.961n 1m 373.011n 0m 373.061n 1m 373.111n 0m 373.161n 1m 373.211n 0m 373.261n 1m
+ 373.311n 0m 373.361n 1m 373.411n 0m 373.461n 1m 373.511n 0m 373.561n 1m 373.611n 0m 373.661n 1m
+ 373.711n 0m 373.761n 1m 373.811n 0m 373.861n 1m 373.911n 0m 373.961n 1m 374.011n 0m 374.061n 1m
+ 374.111n 0m 374.161n 1m 374.211n 0m 374.261n 1m 374.311n 0m 374.361n 1m 374.411n 0m 374.461n 1m
+ 374.511n 0m 374.561n 1m 374.611n 0m 374.661n 1m 374.711n 0m 374.761n 1m 374.811n 0m 374.861n 1m
+ 374.911n 0m 374.961n 1m 375.011n 0m 375.061n 1m 375.111n 0m 375.161n 1m 375.211n 0m 375.261n 1m
+ 375.311n 0m 375.361n 1m 375.411n 0m 375.461n 1m 375.511n 0m 375.561n 1m 375.611n 0m 375.661n 1m
+ 375.711n 0m 375.761n 1m 375.811n 0m 375.861n 1m 375.911n 0m 375.961n 1m 376.011n 0m 376.061n 1m
+ 376.111n 0m 376.161n 1m 376.211n 0m 376.261n 1m 376.311n 0m 376.361n 1m 376.411n 0m 376.461n 1m
+ 376.511n 0m 376.561n 1m 376.611n 0m 376.661n 1m 376.711n 0m 376.761n 1m 376.811n 0m 376.861n 1m
+ 376.911n 0m 376.961n 1m 377.011n 0m 377.061n 1m 377.111n 0m 377.161n 1m 377.211n 0m 377.261n 1m
+ 377.311n 0m 377.361n 1m 377.411n 0m 377.461n 1m 377.511n 0m 377.561n 1m 377.611n 0m 377.661n 1m
+ 377.711n 0m 377.761n 1m 377.811n 0m 377.861n 1m 377.911n 0m 377.961n 1m 378.011n 0m 378.061n 1m
+ 378.111n 0m 378.161n 1m 378.211n 0m 378.261n 1m 378.311n 0m 378.361n 1m 378.411n 0m 378.461n 1m
+ 378.511n 0m 378.561n 1m 378.611n 0m 378.661n 1m 378.711n 0m 378.761n 1m 378.811n 0m 378.861n 1m
+ 378.911n 0m 378.961n 1m 379.011n 0m 379.061n 1m 379.111n 0m 379.161n 1m 379.211n 0m 488.281n 0m
+ ) r=0
rsteps steps 0 1k
