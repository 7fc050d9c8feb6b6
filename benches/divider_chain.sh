#!/bin/sh
# ------------------------------------------------------------------------------
# divider_chain.sh  Chain circuit of the divider testbench
# ------------------------------------------------------------------------------
# ngspice starts this through a shell, so the running deck is found by walking
# up the parent processes to the nearest ngspice. The chain deck is that deck
# with its control block and top-level devices taken out and the subcircuit
# divider_chain lifted to the top level. It is written to divider_chain.sp in
# the working folder, which the deck then loads with source.
fail() {
    echo "Error: divider_chain.sh: $*"
    exit 1
}

rm -f divider_chain.sp

# ---------------------------------------------------------------- running deck
pid=$$
while [ "$pid" -gt 1 ]; do
    [ "$(cat /proc/$pid/comm 2>/dev/null)" = ngspice ] && break
    pid=$(awk '{print $4}' /proc/$pid/stat 2>/dev/null) || fail "no parent process"
    [ -n "$pid" ] || fail "no parent process"
done
[ "$pid" -gt 1 ] || fail "no ngspice among the parents"
deck=$(tr '\0' '\n' < /proc/$pid/cmdline | tail -n 1)
case "$deck" in
    /*) ;;
    *)  deck="$(readlink /proc/$pid/cwd)/$deck" ;;
esac
[ -f "$deck" ] || fail "cannot read the running deck $deck"

# ---------------------------------------------------------------- chain deck
awk '
    function keep(line) { print line; kept = 1 }
    NR == 1                                { print "divider chain"; next }
    /^[ \t]*\*/ || /^[ \t]*$/              { next }
    /^[ \t]*\+/                            { if (kept) print; next }
                                           { kept = 0 }
    tolower($1) == ".control"              { control = 1; next }
    tolower($1) == ".endc"                 { control = 0; next }
    control                                { next }
    tolower($1) == ".subckt" && tolower($2) == "divider_chain" { chain = 1; found = 1; next }
    tolower($1) == ".ends" && chain        { chain = 0; next }
    chain                                  { keep($0); next }
    tolower($1) == ".subckt"               { depth++ }
    tolower($1) == ".ends"                 { depth--; keep($0); next }
    depth > 0 || /^[ \t]*\./               { keep($0) }
    END                                    { if (!found) exit 1 }
' "$deck" > divider_chain.sp.part || fail "no subcircuit divider_chain in $deck"
mv divider_chain.sp.part divider_chain.sp
