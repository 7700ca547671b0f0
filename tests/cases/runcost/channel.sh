# save: the vectors to keep; sum: the channel current from leg to VOUT over the swp instances of
# both legs, for the swp netlist $1
channel_current() {
  local netlist=$1 leg node legsum inst vec
  save="" sum=""
  for leg in a b; do
    node=$([ $leg = a ] && echo rfp || echo rfn)
    legsum=""
    while read -r inst _; do
      vec="@n.xdut.xswp$leg.${inst,,}.nsg13_hv_pmos[ids]"
      save+=" $vec"
      legsum+="${legsum:+ + }$vec"
    done < <(grep -E '^[Xx]' "$netlist")
    [ -n "$legsum" ] || { echo "run.sh: no device in $netlist" >&2; return 1; }

    # PSP gives ids as a magnitude, so each leg's sum takes the sign of v(leg) - v(vout)
    sum+="${sum:+ + }(2*(v($node) gt v(out)) - 1)*($legsum)"
  done
}
