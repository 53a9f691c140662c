# Sourced by .ci/run and .ci/timed. cpu_report LABEL START prints LABEL's wall time since START (a
# value of bash's SECONDS) and the CPU time, user and system, of every command that the calling
# shell has waited for, their children included. `times` must run in that shell itself: in a
# command substitution it would count only the subshell's own children, which read zero.
cpu_report() {
  local label=$1 start=$2 usage cpu wall
  usage=$(mktemp)
  times > "$usage"
  cpu=$(tail -n 1 "$usage" | awk '{ split($1, u, /[ms]/); split($2, s, /[ms]/);
                                   t = u[1] * 60 + u[2] + s[1] * 60 + s[2];
                                   printf "%.1f min (%.0f s)", t / 60, t }')
  rm -f "$usage"
  [ -n "$cpu" ] || { echo "$label: no CPU time read" >&2; return 1; }
  wall=$((SECONDS - start))
  echo "$label: wall time $((wall / 60)) min $((wall % 60)) s; CPU time: $cpu, user and system, children included"
}
