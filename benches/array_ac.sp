phalanxpad array crosstalk at 10 Hz
.include array_fixture.inc

.ac lin 1 10 10

.control
set num_threads=1

* drive electrode 1 alone, for this analysis only
alter @vel1[acmag]=1
run

* take each neighbour's output over tile 1's
let crosstalk2_db = db(v(out2, vss) / v(out1, vss))
let crosstalk3_db = db(v(out3, vss) / v(out1, vss))
let crosstalk4_db = db(v(out4, vss) / v(out1, vss))
let crosstalk = vector(3)
let crosstalk[0] = crosstalk2_db
let crosstalk[1] = crosstalk3_db
let crosstalk[2] = crosstalk4_db
let array_crosstalk_db = vecmax(crosstalk)
print crosstalk2_db
print crosstalk3_db
print crosstalk4_db
print array_crosstalk_db

* repeat with a reference of higher source resistance
* The crosstalk is set by VREF's source resistance, so the datasheet tabulates it against that.
foreach source 1k 10k
  alter rref = $source
  run
  let crosstalk = vector(3)
  let crosstalk[0] = db(v(out2, vss) / v(out1, vss))
  let crosstalk[1] = db(v(out3, vss) / v(out1, vss))
  let crosstalk[2] = db(v(out4, vss) / v(out1, vss))
  let array_crosstalk_{$source}_db = vecmax(crosstalk)
  print array_crosstalk_{$source}_db
end
.endc
