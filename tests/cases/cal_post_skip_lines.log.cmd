cd /tmp/ci4/main && bash -e -o pipefail -c 'python3 benches/measure.py cal --step-mv 0.64 --skip-lines 4'
