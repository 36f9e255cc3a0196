#!/usr/bin/env bash
# Runs one command against a one-node Slurm of its own: with_cluster.sh FOLDER -- COMMAND...
set -euo pipefail

if (($# < 3)) || [[ $2 != -- ]]; then
  echo "usage: $0 FOLDER -- COMMAND [ARGUMENT...]" >&2
  exit 2
fi
mkdir -p "$1"
dir=$(cd "$1" && pwd)
shift 2

say() { echo "with_cluster: $*"; }

# packages
missing=()
for package in slurmctld slurmd slurm-client munge; do
  [[ $(dpkg-query -W -f='${Status}' "$package" 2>/dev/null) == "install ok installed" ]] ||
    missing+=("$package")
done
if ((${#missing[@]})); then
  say "installing ${missing[*]}"
  export DEBIAN_FRONTEND=noninteractive
  apt-get update -qq
  apt-get install -y -qq "${missing[@]}" >/dev/null
fi
say "$(slurmctld -V), $(munged -V 2>&1 | head -n 1)"

# ports
free_port() {
  local port
  for ((port = $1; port < $1 + 100; port++)); do
    (: </dev/tcp/127.0.0.1/"$port") 2>/dev/null || { echo "$port"; return 0; }
  done
  echo "with_cluster: ports $1 to $((port - 1)) are all taken" >&2
  return 1
}
controller_port=$(free_port 6817)
node_port=$(free_port $((controller_port + 1)))

# fresh folder
rm -rf "$dir"/state "$dir"/spool "$dir"/munge.* "$dir"/munged.* "$dir"/slurmctld.* "$dir"/slurmd.* \
  "$dir"/slurm.conf "$dir"/cgroup.conf
mkdir -p "$dir"/state "$dir"/spool
mungekey --create --keyfile "$dir/munge.key"
chmod 0400 "$dir/munge.key"

node=$(uname -n)
node=${node%%.*}
cat >"$dir/slurm.conf" <<CONF
ClusterName=pushout
SlurmctldHost=$node(127.0.0.1)
SlurmctldPort=$controller_port
SlurmdPort=$node_port
SlurmUser=root
SlurmdUser=root
AuthType=auth/munge
CredType=cred/munge
AuthInfo=socket=$dir/munge.socket
StateSaveLocation=$dir/state
SlurmdSpoolDir=$dir/spool
SlurmctldPidFile=$dir/slurmctld.pid
SlurmdPidFile=$dir/slurmd.pid
SlurmctldLogFile=$dir/slurmctld.log
SlurmdLogFile=$dir/slurmd.log
ProctrackType=proctrack/linuxproc
TaskPlugin=task/none
JobAcctGatherType=jobacct_gather/none
SelectType=select/cons_tres
SelectTypeParameters=CR_CPU
ReturnToService=2
MailProg=/bin/true
KillWait=5
NodeName=$node NodeAddr=127.0.0.1 CPUs=$(nproc) RealMemory=1024 State=UNKNOWN
PartitionName=main Nodes=$node Default=YES MaxTime=INFINITE State=UP
CONF
echo "CgroupPlugin=disabled" >"$dir/cgroup.conf"
export SLURM_CONF=$dir/slurm.conf

# daemons
declare -A pid=()
running() {
  local state
  { read -r _ _ state _ <"/proc/$1/stat"; } 2>/dev/null || return 1
  [[ $state != Z ]]
}
stop() {
  local status=$? name check
  trap - EXIT INT TERM
  say "stopping"
  if [[ -n ${pid[slurmctld]-} ]] && running "${pid[slurmctld]}"; then
    timeout 10 scancel --me >/dev/null 2>&1 || true
  fi
  for name in slurmd slurmctld munged; do
    [[ -n ${pid[$name]-} ]] || continue
    kill -TERM "${pid[$name]}" 2>/dev/null || true
    for ((check = 0; check < 50; check++)); do
      running "${pid[$name]}" || break
      sleep 0.2
    done
    kill -KILL "${pid[$name]}" 2>/dev/null || true
    wait "${pid[$name]}" 2>/dev/null || true
  done
  exit "$status"
}
trap stop EXIT
trap 'exit 130' INT
trap 'exit 143' TERM

wait_for() {
  local daemon=$1 what=$2 poll name
  shift 2
  for ((poll = 0; poll < 60; poll++)); do
    "$@" >/dev/null 2>&1 && return 0
    for name in "${!pid[@]}"; do
      if ! running "${pid[$name]}"; then
        echo "with_cluster: $name exited while waiting for $what" >&2
        tail -n 20 "$dir/$name.out" >&2
        return 1
      fi
    done
    sleep 1
  done
  echo "with_cluster: no $what after 60 s" >&2
  tail -n 20 "$dir/$daemon.out" >&2
  return 1
}
munge_works() { munge -n -S "$dir/munge.socket" | unmunge -S "$dir/munge.socket"; }
node_idle() { [[ $(sinfo -h -o %t) == idle ]]; }

# Each daemon gets its own session, because they all stop on SIGINT and Ctrl-C
# must reach only the command.
setsid munged -F --socket="$dir/munge.socket" --key-file="$dir/munge.key" --pid-file="$dir/munged.pid" \
  --seed-file="$dir/munge.seed" >"$dir/munged.out" 2>&1 &
pid[munged]=$!
wait_for munged "munge credential" munge_works
say "munged up (${SECONDS} s)"

setsid slurmctld -D >"$dir/slurmctld.out" 2>&1 &
pid[slurmctld]=$!
wait_for slurmctld "controller" scontrol ping
say "controller up on port $controller_port (${SECONDS} s)"

setsid slurmd -D -N "$node" >"$dir/slurmd.out" 2>&1 &
pid[slurmd]=$!
wait_for slurmd "idle node" node_idle
say "node $node idle (${SECONDS} s)"

# command
say "running $*"
status=0
"$@" || status=$?
say "command exited with $status"
exit "$status"
