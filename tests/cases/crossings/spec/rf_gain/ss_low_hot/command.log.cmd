cd . && bash -e -o pipefail -c 'PYTHONPATH=. python3 benches/rf_gain.py'
