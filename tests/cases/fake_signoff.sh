# stand-in for signoff sim: FAKE_VALUES becomes the run's values.csv, FAKE_STATUS its exit status
out=""
while [ $# -gt 0 ]; do
  case "$1" in
    --out) out=$2; shift ;;
  esac
  shift
done
mkdir -p "$out/spec"
if [ -n "${FAKE_VALUES:-}" ]; then
  cp "$FAKE_VALUES" "$out/spec/values.csv"
fi
exit "${FAKE_STATUS:-0}"
