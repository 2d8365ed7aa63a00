#!/bin/sh
#-------------------------------------------------------------------------------
# run.sh  one THD attempt on a scratch copy, at the named corners
#-------------------------------------------------------------------------------
# Usage: sh benches/thd_attempts/run.sh NAME C1M_SIDE C2_SIDE C1 JOBS CORNER...
#        sh benches/thd_attempts/run.sh --check NAME CORNER...   (the figures of runs made)
#        sh benches/thd_attempts/run.sh --extra NAME JOBS CORNER... (the other core rows)
# Called by `make thd-attempts` (the Makefile's comment says what it runs). NAME is a core netlist
# here (NAME.spice), or base for the product's own core. The copy under build/thd-attempts/NAME
# takes that core, C1m and C2 as square MIMs of the given sides (um) and resp's C1 (F); then, on
# the schematic, at each corner at its own supply: thd, resp and power (run-C-a), then tune and
# noise at 0 and 70 C (run-C-b). Every figure listed below must come out of every run: one missing
# (a run that stopped, a bench that printed nothing) fails the target; a row that is missed is a
# result, not a failure. The figures go to build/thd-attempts/NAME/figures.txt.
# --extra runs, on a copy already made, the other benches whose rows the core moves (load, sel,
# step, startup, psr) at each corner at its own supply (run-C-x); every row they hold must be
# measured (a row "not measured" fails). The rows go to build/thd-attempts/NAME/extra.txt.
set -u
only=0
case $1 in --check) only=1; shift;; --extra) only=2; shift;; esac
name=$1
shift
if [ $only = 0 ]; then s1=$1 s2=$2 c1=$3 j=$4; shift 4; fi
if [ $only = 2 ]; then j=$1; shift; fi
d=build/thd-attempts/$name
bad=0
fail() { echo "thd-attempts: $name: $*" >&2; exit 1; }
vdd() { case $1 in tt) echo 1.2;; ss) echo 1.08;; ff) echo 1.32;; *) fail "unknown corner $1";; esac; }

#---- the other core rows, on a copy already made --------------------------------
if [ $only = 2 ]; then
  test -f "$d/signoff/hyad.toml" || fail "no scratch copy in $d"
  : > "$d/extra.txt"
  for c in "$@"; do
    v=$(vdd $c) || exit 1
    (cd "$d" && signoff sim signoff/hyad.toml load sel step startup psr --corner "$c" \
       --at vdd=$v --schematic -j "$j" --out "run-$c-x" > "run-$c-x.log" 2>&1)
    echo "thd-attempts: $name $c run x: signoff sim exit $?" >> "$d/extra.txt"
    grep "^row " "$d/run-$c-x.log" >> "$d/extra.txt"
    n=$(grep -c "^row \(load\|function\|stability\|startup\|psr\)," "$d/run-$c-x.log")
    if [ "$n" != 5 ] || grep -q "^row .*not measured" "$d/run-$c-x.log"; then
      echo "thd-attempts: $name $c: a row of run x was not measured (see $d/run-$c-x.log)" >&2
      bad=1
    fi
  done
  [ $bad = 0 ] || fail "extra rows missing"
  exit 0
fi

#---- scratch copy -------------------------------------------------------------
if [ $only = 0 ]; then
  rm -rf "$d" && mkdir -p "$d" && cp -r cells benches signoff "$d"/ || fail "no scratch copy"
  if [ "$name" != base ]; then
    test -f "benches/thd_attempts/$name.spice" || fail "no netlist benches/thd_attempts/$name.spice"
    cp "benches/thd_attempts/$name.spice" "$d/cells/hyad_vdta.spice" || fail "core not copied"
  fi
  sed -i "s/^XC1  IN   VMID  cap_cmim  w=49.4u  l=49.4u /XC1  IN   VMID  cap_cmim  w=${s1}u  l=${s1}u /; \
          s/^XC2  B    VMID  cap_cmim  w=87.6u  l=87.6u /XC2  B    VMID  cap_cmim  w=${s2}u  l=${s2}u /" \
    "$d/cells/hyad.spice"
  grep -q "^XC1  IN   VMID  cap_cmim  w=${s1}u  l=${s1}u " "$d/cells/hyad.spice" || fail "C1m not set"
  grep -q "^XC2  B    VMID  cap_cmim  w=${s2}u  l=${s2}u " "$d/cells/hyad.spice" || fail "C2 not set"
  sed -i "s/--c1 5.76e-12 /--c1 $c1 /" "$d/signoff/hyad.toml"
  grep -q -- "--c1 $c1 " "$d/signoff/hyad.toml" || fail "resp's C1 not set"
  { git rev-parse HEAD; git status --porcelain -- cells benches signoff; } > "$d/commit.txt"
fi
test -d "$d" || fail "no runs in $d"

#---- figures that each run must print -----------------------------------------
# bench:figure:runs (one run at the corner's temperature, two at 0 and 70 C)
FIGS_A="thd:thd_pct:1 thd:thd_mid_pct:1 thd:thd_low_pct:1 thd:thd_low_code:1 thd:f0_mid_khz:1
        thd:ibf_mid_na:1 resp:q:1 resp:q_c00:1 resp:f0_khz:1 resp:f0_c00_khz:1 resp:tf_err_db:1
        resp:hp_dc_na:1 resp:lp_dc_na:1 power:power_uw:1"
FIGS_B="tune:f0_min_khz:2 tune:f0_max_khz:2 tune:q_min:2 tune:q_max:2 tune:qr_qt0:2
        tune:qr_qt2:2 tune:qr_qt3:2 noise:in_rms_na:2"

# check RUN FIGS: each bench:figure printed as a number ("name = value" in a run's run.log or
# post.log) in as many of the bench's run folders as named; the figures go to figures.txt
check() {
  for f in $2; do
    b=${f%%:*}; r=${f#*:}; fig=${r%%:*}; want=${r#*:}; got=0
    for w in "$d/$1/spec/$b"/*/; do
      [ -d "$w" ] || continue
      val=$(cat "$w/run.log" "$w/post.log" 2>/dev/null |
            sed -n "s/^$fig = \([-+]*[0-9.][0-9.]*\([eE][-+]*[0-9][0-9]*\)*\) *\$/\1/p" | tail -n 1)
      [ -n "$val" ] || continue
      got=$((got + 1))
      echo "$1 $b $(basename "$w") $fig = $val" >> "$d/figures.txt"
    done
    if [ "$got" != "$want" ]; then
      echo "thd-attempts: $name $1: $b.$fig printed in $got runs, not $want" >&2
      bad=1
    fi
  done
}

#---- runs ---------------------------------------------------------------------
: > "$d/figures.txt"
for c in "$@"; do
  vdd $c > /dev/null || exit 1
done
# thd, resp and power at every corner first, then tune and noise
if [ $only = 0 ]; then
  for c in "$@"; do
    (cd "$d" && signoff sim signoff/hyad.toml thd resp power --corner "$c" --at vdd=$(vdd $c) \
       --schematic -j "$j" --out "run-$c-a" > "run-$c-a.log" 2>&1)
    echo "thd-attempts: $name $c run a: signoff sim exit $?" >> "$d/run-exits.txt"
  done
  for c in "$@"; do
    (cd "$d" && signoff sim signoff/hyad.toml tune noise --corner "$c" --at temp=0,70 \
       --at vdd=$(vdd $c) --schematic -j "$j" --out "run-$c-b" > "run-$c-b.log" 2>&1)
    echo "thd-attempts: $name $c run b: signoff sim exit $?" >> "$d/run-exits.txt"
  done
fi
for c in "$@"; do
  was=$bad; bad=0
  check "run-$c-a" "$FIGS_A"
  check "run-$c-b" "$FIGS_B"
  grep -h "^row " "$d/run-$c-a.log" "$d/run-$c-b.log" >> "$d/figures.txt" 2>/dev/null
  if [ $bad = 0 ]; then st=done; else st=INCOMPLETE; fi
  echo "thd-attempts: $name $c $st ($d/run-$c-a, run-$c-b)"
  [ $was = 0 ] || bad=1
done
[ $bad = 0 ] || fail "figures missing: the attempt's runs are incomplete"
