# Sourced by opdeck.sh, repsweep.sh and vcpsweep.sh: signoff's start-up file, the head of a deck
# of the core alone at a corner, and its fixture (code-32 currents with the oscillator's 1.2 tap,
# filter wiring, vmid from its block, next stages on every output). A deck sets ib itself.
main=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)

startup_file() {
  printf 'set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n' > "$1/.spiceinit"
}

# deck_head TITLE CORNER CDCCC
deck_head() {
  echo "$1"
  python3 "$main/runs/review/header.py" "$2" | tail -n +2
  echo ".include $main/ip/core.spice"
  echo ".include $3"
  echo ".include $main/ip/vmid.spice"
  echo ".include $main/bench/common.inc"
}

core_alone() {
  cat <<'DECK'
vdd vdd 0 {vdd}
vload vload 0 {vdd}
ibp_source vdd ibp {1.2*ib}
ibn_source vdd ibn {ib}
ivmid_source vdd bvmid 10u
xv vmid park vkick bvmid vdd 0 vmid
xdut nb na vmid bp park na br hp lp ncmp ibp ibn vdd 0 core
xbp bp vload 0 nextstage
xlp lp vload 0 nextstage
xhp hp vload 0 nextstage
xbr br vload 0 nextstage
xcmp ncmp vload 0 nextstage
DECK
}
