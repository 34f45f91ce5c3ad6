#!/bin/bash
# opdeck.sh corner cdccc out: operating point of the core alone, filter wiring, oscillator bias
set -e
corner=$1; cells=$(readlink -f $2); out=$3
mkdir -p $out; out=$(readlink -f $out)
source "$(dirname "$0")/core_alone.sh"
startup_file $out
devs="xzum xzlm xzp2_n xzu_p0 xzu_p1 xzu_n0 xzu_n1 xzu_is xzl_is xzl_n xzp2_is xzu_cl xm3i_p xm4i_p xm3i_n xm4i_n xmr3_p xmr4_p xmr3_n xmr4_n xmr3i_p xmr4i_p xmr3i_n xmr4i_n x3_p x4_p x3_n x4_n"
{
  deck_head "core operating point, $corner" $corner $cells
  echo ".param ib=10.6u"
  core_alone
  cat <<'DECK'
.control
op
DECK
  for d in $devs; do
    case $d in xm3i*|xmr3_*|xmr4i*|xzu_p*|xzu_is|xzl_is|xzp2_is|x4_*) t=pfet;; *) t=nfet;; esac
    echo "print @m.xdut.xconv.$d.msky130_fd_pr__${t}_01v8_lvt[id] @m.xdut.xconv.$d.msky130_fd_pr__${t}_01v8_lvt[gm]"
  done
  echo "print v(xdut.xconv.zu) v(xdut.xconv.zl) v(xdut.xconv.zu_ps) v(xdut.xconv.zu_ns) v(xdut.xconv.s3i_p) v(xdut.xconv.s4i_p) v(xdut.xconv.sr3_p) v(xdut.xconv.sr4i_p) v(vmid) v(nb) v(na)"
  for d in xc3i_p xcr3_p xcr4i_p xzu_pc xc4i_p xcr4_p xcr3i_p xzu_nc xc3i_n xcr3_n xm3i_p xmr3_p xzu_p0 xzu_p1 xmr4i_p; do
    case $d in xc3i*|xcr3_*|xcr4i*|xzu_pc|xm3i*|xmr3_*|xzu_p*|xmr4i*) t=pfet;; *) t=nfet;; esac
    echo "print @m.xdut.xconv.$d.msky130_fd_pr__${t}_01v8_lvt[vds] @m.xdut.xconv.$d.msky130_fd_pr__${t}_01v8_lvt[vdsat] @m.xdut.xconv.$d.msky130_fd_pr__${t}_01v8_lvt[vgs] @m.xdut.xconv.$d.msky130_fd_pr__${t}_01v8_lvt[vth]"
  done
  echo "print v(xdut.xconv.vcp) v(xdut.xconv.vcn) v(xdut.xconv.sp3_p) v(xdut.xconv.rp4_p) v(xdut.xconv.mcp)"
  echo ".endc"
  echo ".end"
} > $out/run.sp
cd $out && SPICE_USERINIT_DIR=$out ngspice -b run.sp > run.log 2>&1
grep -E "^@|^v\(|= " $out/run.log | sed 's/@m.xdut.xconv.//; s/.msky130_fd_pr__[np]fet_01v8_lvt//'
