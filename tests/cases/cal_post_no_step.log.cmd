cd /tmp/ci4/main && bash -e -o pipefail -c 'python3 benches/measure.py cal --skip-lines 4'
